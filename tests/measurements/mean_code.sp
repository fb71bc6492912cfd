mean_code test: eight codes repeated, 3 27 14 20 9 25 6 17, mean 15.125
.param ts=390.625n
.param td=52n
.param tr=1n
.param dvdd=1.62
.param dc_fs=0.0625

* codes at 1.62 V logic, changing 52 ns into each period
vdvdd dvdd 0 {dvdd}
vfs fs 0 {dc_fs}
vcode4 code4 0 pwl(0 {dvdd} {td} {dvdd} {td+tr} 0
+ {1*ts+td} 0 {1*ts+td+tr} {dvdd} {2*ts+td} {dvdd} {2*ts+td+tr} 0 {3*ts+td} 0 {3*ts+td+tr} {dvdd}
+ {4*ts+td} {dvdd} {4*ts+td+tr} 0 {5*ts+td} 0 {5*ts+td+tr} {dvdd} {6*ts+td} {dvdd} {6*ts+td+tr} 0 {7*ts+td} 0 {7*ts+td+tr} {dvdd} {8*ts} {dvdd}) r=0
vcode3 code3 0 pwl(0 0 {td} 0 {td+tr} 0
+ {1*ts+td} 0 {1*ts+td+tr} {dvdd} {2*ts+td} {dvdd} {2*ts+td+tr} {dvdd} {3*ts+td} {dvdd} {3*ts+td+tr} 0
+ {4*ts+td} 0 {4*ts+td+tr} {dvdd} {5*ts+td} {dvdd} {5*ts+td+tr} {dvdd} {6*ts+td} {dvdd} {6*ts+td+tr} 0 {7*ts+td} 0 {7*ts+td+tr} 0 {8*ts} 0) r=0
vcode2 code2 0 pwl(0 0 {td} 0 {td+tr} 0
+ {1*ts+td} 0 {1*ts+td+tr} 0 {2*ts+td} 0 {2*ts+td+tr} {dvdd} {3*ts+td} {dvdd} {3*ts+td+tr} {dvdd}
+ {4*ts+td} {dvdd} {4*ts+td+tr} 0 {5*ts+td} 0 {5*ts+td+tr} 0 {6*ts+td} 0 {6*ts+td+tr} {dvdd} {7*ts+td} {dvdd} {7*ts+td+tr} 0 {8*ts} 0) r=0
vcode1 code1 0 pwl(0 0 {td} 0 {td+tr} {dvdd}
+ {1*ts+td} {dvdd} {1*ts+td+tr} {dvdd} {2*ts+td} {dvdd} {2*ts+td+tr} {dvdd} {3*ts+td} {dvdd} {3*ts+td+tr} 0
+ {4*ts+td} 0 {4*ts+td+tr} 0 {5*ts+td} 0 {5*ts+td+tr} 0 {6*ts+td} 0 {6*ts+td+tr} {dvdd} {7*ts+td} {dvdd} {7*ts+td+tr} 0 {8*ts} 0) r=0
vcode0 code0 0 pwl(0 {dvdd} {td} {dvdd} {td+tr} {dvdd}
+ {1*ts+td} {dvdd} {1*ts+td+tr} {dvdd} {2*ts+td} {dvdd} {2*ts+td+tr} 0 {3*ts+td} 0 {3*ts+td+tr} 0
+ {4*ts+td} 0 {4*ts+td+tr} {dvdd} {5*ts+td} {dvdd} {5*ts+td+tr} {dvdd} {6*ts+td} {dvdd} {6*ts+td+tr} 0 {7*ts+td} 0 {7*ts+td+tr} {dvdd} {8*ts} {dvdd}) r=0

.control
set num_threads=1
tran 1n 62u
let mean_from = 7.3e-6
let mean_to = mean_from + 128*390.625e-9
.include "$ROOT/benches/measure/mean_code.spice"
.endc
.end
