* comparator offset by bisection of the parameter offset_param over +-50 mV, ten steps

* Every step resets the circuit, which drops options given in a control section, so a deck
* gives its options on an .option line.
let offset_lo = -50e-3
let offset_hi = 50e-3
let offset_step = 0
while offset_step < 10
  let offset_mid = (offset_lo + offset_hi)/2
  set offset_midv = "$&offset_mid"
  alterparam $offset_param = $offset_midv
  reset
  tran $&offset_tstep $&offset_tstop 0 $&offset_tmax
  let offset_half = v($offset_supply)[0]/2
  let offset_last = -1
  let offset_before = -1
  meas tran offset_last find v($offset_out) at=$&offset_decide_at
  meas tran offset_before find v($offset_out) at=$&offset_check_at
  if offset_last < -0.5
    echo "offset_bisection: no decision read at step $&offset_step"
    quit 1
  end

  * high: the threshold lies below the input
  if offset_last > offset_half
    let offset_hi = offset_mid
  else
    let offset_lo = offset_mid
  end
  if abs(offset_last - offset_before) > offset_half
    echo "step $&offset_step: the last two decisions differ at $&offset_mid V"
  end
  let offset_step = offset_step + 1
end

* a bisection that ran into either end found no threshold
let offset_v = (offset_lo + offset_hi)/2
if abs(offset_v) > 49e-3
  echo "offset_bisection: no threshold within +-50 mV"
  quit 1
end
let offset_mv = offset_v*1e3
set offset_vos = "$&offset_v"
echo "offset_mv = $&offset_mv"
