current_ratio test: two known currents 1.3 and 1.0 uA against a design ratio of 1.25
inum 0 a 1.3u
vnum a 0 0
iden 0 b 1.0u
vden b 0 0

.control
set num_threads=1
op
set ratio_name = ratio_error_pct
let ratio_num = i(vnum)
let ratio_den = i(vden)
let ratio_design = 1.25
.include "$ROOT/benches/measure/current_ratio.spice"
.endc
.end
