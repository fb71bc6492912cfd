bias_driver_loop: bias_gen replica and driver loops with their real loads, loop gain and phase margin
vsup vdd 0 {vdd}
vcms vcms 0 0.6
rcm vcms vcm 1k

xdut vcm ib1 ib2 ibd ibf vdd 0 bias_gen

.include "$ROOT/benches/bias_loads.spice"

* test ports at each amplifier's inputs and output
* The capacitors keep the ports out of the operating point, so every loop stays closed.
cx px xdut.x 1
cng png xdut.ng 1
crd prd xdut.rd 1
crv prv xdut.rv 1
cibs pibs xdut.ibs 1
cao pao xdut.ao 1
vx px 0 dc 0 ac 1 portnum 1 z0 100k
vng png 0 dc 0 ac 1 portnum 2 z0 100k
vrd prd 0 dc 0 ac 1 portnum 3 z0 100k
vrv prv 0 dc 0 ac 1 portnum 4 z0 100k
vibs pibs 0 dc 0 ac 1 portnum 5 z0 100k
vao pao 0 dc 0 ac 1 portnum 6 z0 100k

.option keepopinfo

* Newton starts from the running state of the reference loop and of the amplifiers' first
* stages, and converges directly at tt and ss_hot. Without these guesses the operating point
* rests on gmin stepping, which failed at tt once the test ports were added.
.nodeset v(xdut.x)=0.6 v(xdut.a1)=0.63 v(xdut.ts)=1.26 v(xdut.ng)=0.72 v(xdut.pg)=1.0
.nodeset v(xdut.nd)=0.65 v(xdut.s)=0.01
.nodeset v(xota1.n1p)=0.69 v(xota1.n1n)=0.69 v(xota2.n1p)=0.69 v(xota2.n1n)=0.69

* An sp run keeps its Z vectors only when every vector is saved, so there is no .save here.
.control
set num_threads=1
sp dec 50 10 1g
set sp = $curplot

* operating point: each amplifier holds its inputs together
setplot op1
let ref_err = abs(v(xdut.x)-v(vcm))
let rep_err = abs(v(xdut.rd)-v(vcm))
let drv_err = abs(v(xdut.ibs)-v(xdut.rv))
echo "op: x $&v(xdut.x) rd $&v(xdut.rd) rv $&v(xdut.rv) ibs $&v(xdut.ibs) ao $&v(xdut.ao) ib_dac $&v(ibd)"
let opbad = 0
if ref_err > 5m or rep_err > 5m or drv_err > 5m
  echo "operating point out of regulation"
  let opbad = 1
end
set opbad = "$&opbad"
setplot $sp

* Z_i_j is v(port i) per current into port j, ports 1 to 6 at x ng rd rv ibs ao.
* A current into one node drives the rest of the loop from that node alone, so ratios
* of Z give each amplifier's gain and the path from its output back to its inputs. The
* loop gain at the output, a gate node, is minus their products summed over the inputs.

* reference and replica amplifiers, one input in the loop, the other on vcm
let t_reference = -Z_2_1*Z_1_2/(Z_1_1*Z_2_2)
let t_replica = -Z_4_3*Z_3_4/(Z_3_3*Z_4_4)

* driver amplifier, inputs ibs and rv, both reached from ao
let det = Z_5_5*Z_4_4-Z_4_5*Z_5_4
let gain_ibs = (Z_6_5*Z_4_4-Z_4_5*Z_6_4)/det
let gain_rv = (Z_5_5*Z_6_4-Z_5_4*Z_6_5)/det
let t_driver = -(gain_ibs*Z_5_6+gain_rv*Z_4_6)/Z_6_6

* meas fails on an sp plot in ngspice 45, so the crossing is found by hand
let f = real(frequency)
let n = length(f)
foreach loop reference replica driver
  let t = t_{$loop}
  let m = mag(t)
  let ph = 180/pi*cph(t)
  let gain_db = db(m[0])
  let fu = -999
  let pm = -999
  let gain_180_db = -999
  let i = 1
  while i < n
    if m[i] < 1 and m[i-1] >= 1
      let frac = ln(m[i-1])/(ln(m[i-1])-ln(m[i]))
      let fu = exp(ln(f[i-1])+frac*(ln(f[i])-ln(f[i-1])))
      let pm = 180+ph[i-1]+frac*(ph[i]-ph[i-1])
      break
    end
    let i = i+1
  end

  * margin wrapped into (-180, 180]
  if fu > 0
    let pm_raw = pm
    while pm > 180
      let pm = pm-360
    end
    while pm <= -180
      let pm = pm+360
    end
    let shift = pm_raw-pm
    while i < n
      if ph[i]-shift <= -180
        let gain_180_db = db(m[i])
        break
      end
      let i = i+1
    end
  end

  let fu_khz = fu/1e3
  if fu <= 0
    let fu_khz = -999
  end
  if $opbad = 1
    let gain_db = -999
    let fu_khz = -999
    let pm = -999
  end
  echo "{$loop}_loop_gain_db = $&gain_db"
  echo "{$loop}_fu_khz = $&fu_khz"
  echo "{$loop}_pm_deg = $&pm"
  echo "{$loop} loop: loop gain $&gain_180_db dB where the phase reaches -180 deg"
end
.endc
.end
