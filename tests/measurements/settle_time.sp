settle_time test: exponential and ringing settling with known times
* rising with 1 us from 10 us, settled at 14.605 us
bref ref 0 v = time > 10u ? 1-exp(-(time-10u)/1u) : 0
* falling from twice its value with 3 us from 10 us, settled at 23.816 us
bmain main 0 v = time > 10u ? 2*(1+exp(-(time-10u)/3u)) : 0
* ringing at 1 MHz inside a 2 us envelope from 10 us
bfast fast 0 v = time > 10u ? 0.5*(1-exp(-(time-10u)/2u)*cos(2*pi*1e6*(time-10u))) : 0
* settled at 2.3 us, before the count starts
bearly early 0 v = 1-exp(-time/0.5u)
rref ref 0 1k
rmain main 0 1k
rfast fast 0 1k
rearly early 0 1k

.control
set num_threads=1
tran 10n 40u 0 10n
let settle_from = 10e-6
let settle_band = 0.01
let settle_floor = 0.1
set settle_names = ( ref main fast early )
.include "$ROOT/benches/measure/settle_time.spice"
set settle_names = ( main fast early ref )
.include "$ROOT/benches/measure/settle_time.spice"
set settle_names = ( early ref fast main )
.include "$ROOT/benches/measure/settle_time.spice"
.endc
.end
