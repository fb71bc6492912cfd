* spread of unit_count unit currents, each through a source named unit_source and its index

* inputs, from values that fail if they are missing
let unit_n = 0
let unit_least = -1
let unit_n = unit_count
let unit_least = unit_floor
if (unit_n < 2) | (unit_least <= 0)
  echo "unit_sigma: unit_count or unit_floor missing"
  quit 1
end

* A unit whose source is missing keeps -1 and fails the check below.
let units = vector(unit_n)
let unit_k = 0
while unit_k < unit_n
  let units[unit_k] = -1
  let units[unit_k] = i($unit_source$&unit_k)
  let unit_k = unit_k + 1
end
if vecmin(units) <= 0
  echo "unit_sigma: a unit current is missing or not positive"
  quit 1
end

let unit_mean = mean(units)
let unit_dev = units - unit_mean
let unit_sigma = sqrt(mean(unit_dev * unit_dev) * unit_n / (unit_n - 1))
let unit_sigma_pct = 100 * unit_sigma / unit_mean
let unit_current_ua = 1e6 * unit_mean
if unit_mean < unit_least
  echo "unit_sigma: unit current $&unit_current_ua uA, below the floor"
  quit 1
end
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_current_ua = $&unit_current_ua"
