* amplifier offset as its pins' difference, while its output stays within both windows

* inputs, from values that fail if they are missing
let pin_offset = 1
let pin_dm = 1
let pin_cm = 1
let pin_dm_max = -1
let pin_cm_max = -1
let pin_offset = pin_difference
let pin_dm = pin_output
let pin_cm = pin_common
let pin_dm_max = pin_output_max
let pin_cm_max = pin_common_max
let pin_ok = 0
if (abs(pin_offset) < 0.5) & (abs(pin_dm) <= pin_dm_max) & (abs(pin_cm) <= pin_cm_max)
  let pin_ok = 1
end
let cm_error_mv = 1e3*pin_cm
if pin_ok = 0
  echo "pin_offset: operating point out of range or not given, output common-mode error $&cm_error_mv mV"
  quit 1
end
let offset_mv = 1e3*pin_offset
echo "offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"
