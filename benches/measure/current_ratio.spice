* error of a current ratio against its design value: ratio_name, ratio_num and ratio_den, the
* numerator and denominator currents per unit, and ratio_design

* inputs, from values that fail if they are missing
let ratio_top = -1
let ratio_bottom = -1
let ratio_goal = -1
let ratio_top = ratio_num
let ratio_bottom = ratio_den
let ratio_goal = ratio_design
if (ratio_top <= 0) | (ratio_bottom <= 0) | (ratio_goal <= 0)
  echo "current_ratio: a current or the design ratio is missing or not positive"
  quit 1
end

let ratio_error_pct = 100 * (ratio_top / ratio_bottom / ratio_goal - 1)
echo "$ratio_name = $&ratio_error_pct"
