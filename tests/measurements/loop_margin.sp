loop_margin test: rational loop gains with known crossings and margins
vin in 0 dc 0 ac 1
rin in 0 1k
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
rport port1 port2 50

.control
set num_threads=1
ac dec 20 1 1e9
let f = real(frequency)
let s = j(f)
let a0 = 1000

* two poles, 1 kHz and 1 MHz
let two_pole = a0/((1+s/1e3)*(1+s/1e6))
let loop_gain = two_pole
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "two_pole_gain_db = $&loop_gain_db"
echo "two_pole_fu_hz = $&loop_fu_hz"
echo "two_pole_pm_deg = $&loop_pm_deg"

* three poles, 1 kHz and twice 300 kHz, unstable
let three_pole = a0/((1+s/1e3)*(1+s/3e5)*(1+s/3e5))
let loop_gain = three_pole
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "three_pole_fu_hz = $&loop_fu_hz"
echo "three_pole_pm_deg = $&loop_pm_deg"

* three poles, 1 kHz and twice 5 MHz, stable with a gain margin
let gain_margin = a0/((1+s/1e3)*(1+s/5e6)*(1+s/5e6))
let loop_gain = gain_margin
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "gain_margin_pm_deg = $&loop_pm_deg"
echo "gain_margin_gain_180_db = $&loop_gain_180_db"

* the same loops turned by +175 and -175 degrees, so the margin wraps down and up
let loop_gain = two_pole*exp(j(175*pi/180))
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "turned_up_pm_deg = $&loop_pm_deg"
let loop_gain = three_pole*exp(j(-175*pi/180))
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "turned_down_pm_deg = $&loop_pm_deg"

* a zero at the origin: the loop rises through unity near 100 Hz before it falls near 100 MHz
let rising = 100*(s/1e4)/((1+s/1e4)*(1+s/1e6)*(1+s/1e8))
let loop_gain = rising
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "rising_fu_hz = $&loop_fu_hz"
echo "rising_pm_deg = $&loop_pm_deg"

* a notch at 100 Hz that dips below unity, skipped by starting at 1 kHz
let notch = two_pole*(1-(f/100)^2+s/(1e4*100))/(1-(f/100)^2+s/100)
let loop_gain = notch
let loop_from = 1e3
.include "$ROOT/benches/measure/loop_margin.spice"
echo "notch_fu_hz = $&loop_fu_hz"
echo "notch_pm_deg = $&loop_pm_deg"
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "notch_first_fu_hz = $&loop_fu_hz"

* the two-pole loop on an sp plot
sp dec 20 1 1e9
let f = real(frequency)
let s = j(f)
let loop_gain = 1000/((1+s/1e3)*(1+s/1e6))
let loop_from = 0
.include "$ROOT/benches/measure/loop_margin.spice"
echo "sp_fu_hz = $&loop_fu_hz"
echo "sp_pm_deg = $&loop_pm_deg"
.endc
.end
