* settling after settle_from of each vector in settle_names to settle_band of its final value

* inputs, from values that fail if they are missing
let settle_start = -1
let settle_tolerance = -1
let settle_least = -1
let settle_start = settle_from
let settle_tolerance = settle_band
let settle_least = settle_floor
let settle_ok = 0
if (settle_start >= 0) & (settle_tolerance > 0) & (settle_least > 0)
  let settle_ok = 1
end
if settle_ok = 0
  echo "settle_time: settle_from, settle_band or settle_floor missing"
  quit 1
end

let settle_us = 0
let settle_count = 0
foreach settle_name $settle_names
  let settle_count = settle_count+1
  let settle_n = 0
  let settle_n = length({$settle_name})
  let settle_end = 0
  if settle_n >= 3
    let settle_end = {$settle_name}[settle_n-1]
  end
  if settle_end < settle_least
    echo "settle_time: $settle_name missing or ends below $&settle_least"
    quit 1
  end

  * A vector that never leaves the band did not start from zero, so it fails too.
  let settle_error = abs({$settle_name}-settle_end)/settle_end
  let settle_last = -1
  meas tran settle_last when settle_error=$&settle_tolerance cross=last
  if settle_last < 0
    echo "settle_time: $settle_name never leaves the band"
    quit 1
  end
  let settle_one = max((settle_last-settle_start)*1e6, 0)
  echo "{$settle_name}_settle_us = $&settle_one"
  let settle_us = max(settle_us, settle_one)
end
if settle_count = 0
  echo "settle_time: no vectors named in settle_names"
  quit 1
end
echo "settle_us = $&settle_us"
