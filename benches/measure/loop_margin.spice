* phase margin of loop_gain (complex, ac or sp plot) at its first falling unity crossing from loop_from

* inputs, from values that fail if they are missing
let loop_n = 0
let loop_start = -1
let loop_n = length(loop_gain)
let loop_start = loop_from
let loop_ok = 0
if (loop_n >= 3) & (loop_start >= 0)
  let loop_ok = 1
end
if loop_ok = 0
  echo "loop_margin: loop_gain or loop_from missing"
  quit 1
end

let loop_f = real(frequency)
let loop_db = db(loop_gain)
let loop_ph = 180/pi*cph(loop_gain)
let loop_gain_db = loop_db[0]

* The crossing is interpolated in dB against linear frequency and the phase with the same
* fraction, as meas does, so the margin is the one a meas on an ac plot would give. Meas
* fails on an sp plot in ngspice 45, so the search is written out.
let loop_fu_hz = -1
let loop_phase = 0
let loop_i = 1
while loop_i < loop_n
  if (loop_f[loop_i-1] >= loop_start) & (loop_db[loop_i-1] >= 0) & (loop_db[loop_i] < 0)
    let loop_frac = loop_db[loop_i-1]/(loop_db[loop_i-1]-loop_db[loop_i])
    let loop_fu_hz = loop_f[loop_i-1]+loop_frac*(loop_f[loop_i]-loop_f[loop_i-1])
    let loop_phase = loop_ph[loop_i-1]+loop_frac*(loop_ph[loop_i]-loop_ph[loop_i-1])
    break
  end
  let loop_i = loop_i+1
end
if loop_fu_hz <= 0
  echo "loop_margin: no falling unity crossing at or above $&loop_start Hz"
  quit 1
end

* margin wrapped into (-180, 180]
let loop_pm_deg = loop_phase+180
while loop_pm_deg > 180
  let loop_pm_deg = loop_pm_deg-360
end
while loop_pm_deg <= -180
  let loop_pm_deg = loop_pm_deg+360
end

* loop gain where the phase, shifted like the margin, first falls through -180 degrees
* after the crossing, for the log
let loop_phn = loop_ph-(loop_phase+180-loop_pm_deg)
let loop_gain_180_db = -999
while loop_i < loop_n
  if (loop_phn[loop_i-1] > -180) & (loop_phn[loop_i] <= -180)
    let loop_frac = (loop_phn[loop_i-1]+180)/(loop_phn[loop_i-1]-loop_phn[loop_i])
    let loop_gain_180_db = loop_db[loop_i-1]+loop_frac*(loop_db[loop_i]-loop_db[loop_i-1])
    break
  end
  let loop_i = loop_i+1
end
