#!/usr/bin/env python3
"""Block characterisation for the real-number model, at the corner and sample that signoff sets."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TCLK = 390.625e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines that make a run worthless. A failed operating point that ngspice retries as a
# transient one is among them, because it leaves the latches metastable.
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open|"
                   r"too (few|many) parameters for subcircuit|transient op|failed!", re.I | re.M)
RESULT = re.compile(r"^(res_\w+) = (\S+)\s*$", re.M)


class Failed(Exception):
    pass


def progress(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def run_deck(work, name, text):
    """Run one deck in the work folder and return its res_ results."""
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment, stdout=out,
                              stderr=subprocess.STDOUT)
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    output = log.read_text()
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise Failed(f"{name}: ngspice exit {done.returncode}, {'; '.join(errors[:3]) or 'no message'}; see {log}")
    progress(f"{name}: {seconds:.1f} s of CPU")
    return {key: float(value) for key, value in RESULT.findall(output)}


def data(work, name, columns):
    """A wrdata file as an array; complex vectors take two columns."""
    path = work / name
    if not path.exists():
        raise Failed(f"{name} was not written")
    table = np.atleast_2d(np.loadtxt(path))
    if table.shape[1] != columns:
        raise Failed(f"{name} has {table.shape[1]} columns, {columns} expected")
    return table


def head(title, header, netlist, parents=(), cells=False):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'circuits' / parent}.spice" for parent in parents]
    if cells:
        lines.append(f".include {os.path.expandvars(STD_CELLS)}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# DACs and quantizer: unit currents, the main DAC's noise and switching, the summing node's
# pole, the ladder and the quantizer's clock buffer

DAC = """
vsup vdd 0 {vdd}
vdsup dvdd 0 {dvdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
vrp_src vrp_s 0 0.675
rrp vrp_s vrefp 100
vrn_src vrn_s 0 0.525
rrn vrn_s vrefn 100
xbias vcm ib1 ib2 ibd ibf vdd 0 bias_gen
vl1 vdd ib1 0.7
vl2 vdd ib2 0.7

* Main DAC at mid-scale, each unit through its switch into a held node. Every unit's select
* comes through its own kit buffer, as from the logic, and toggles 1 ns after each falling edge
* of the retiming clock, which falls at 15 ns and 45 ns, so that each unit turns on once and off
* once with half the units going each way. Fast DAC unit 4, off in the reset code, follows the
* units that start off. The clock starts low, so the operating point finds the latches
* transparent.
vdclk dclk_s 0 pwl(0 0 0.2n 0 0.5n {dvdd} 15n {dvdd} 16n 0 30n 0 31n {dvdd} 45n {dvdd} 46n 0 60n 0 61n {dvdd})
rdclk dclk_s dclk 50
xdclk dclk ckr vdd 0 dac_clock
cwckr ckr 0 100f
xarray ibd {units} vdd 0 main_dac_array
{switches}
vsel sel_s 0 pwl(0 0 16.5n 0 16.8n {dvdd} 46.5n {dvdd} 46.8n 0)
vselb selb_s 0 pwl(0 {dvdd} 16.5n {dvdd} 16.8n 0 46.5n 0 46.8n {dvdd})
{buffers}
xbuff sel_s 0 0 dvdd dvdd fsel4 sky130_fd_sc_hd__buf_1
cwfsel fsel4 0 20f
vdp hp hold 0
vdn hn hold 0
vhold hold 0 0.6

* Summing node from driven x1 and x2, with the fast DAC at the reset code and the quantizer
* behind ammeters, clocked once at 1 ns. Each fast DAC unit's currents are those of its two
* cascodes, with the summing node within a few mV of 0.6 V and the second integrator's
* side held there.
vx1p x1p 0 dc 0.6 ac 0
vx1n x1n 0 dc 0.6 ac 0
vx2 x2 0 0.6
xsum x1p x1n x2 x2 sp sn vcm 0 summer
xfast ibf vdd vdd vdd vdd fsel4 0 0 ckr fsp fsn f2p f2n vdd 0 fast_dac
vfsp fsp sp 0
vfsn fsn sn 0
vf2p f2p g2 0
vf2n f2n g2 0
vg2 g2 0 0.6
vqp sp qp 0
vqn sn qn 0
vclk clk_s 0 pwl(0 0 1n 0 2n {vdd})
rclk clk_s clk 50
xquant qp qn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 vdd 0 quantizer
"""

DAC_CONTROL = """
.control
set num_threads=1
set wr_singlescale
option klu
save {saves}

* the units steered by their buffers, and the quantizer's clock buffer at its edge; gear
* integration, because trapezoidal rings in the held nodes' currents
option method=gear
tran 2p {stop} 0 0.5n
{op_print}
wrdata step.txt v(clk) v(xquant.ckq) v(dclk) i(vf2p) i(vf2n) {unit_currents}
option method=trap

* summing node's pole and the quantizer's input capacitance
alter vx1p ac = 0.5
alter vx1n ac = -0.5
ac dec 10 1e5 1e9
let x1 = v(x1p) - v(x1n)
let vs = v(sp) - v(sn)
let iq = i(vqp) - i(vqn)
wrdata summing.txt x1 vs iq
.endc
.end
"""

# The main DAC's differential output current noise, in a deck of its own with the steering
# pairs' gates at the rails where the drivers hold them, because the noise analysis runs on
# ngspice's sparse solver (it has none with KLU) and the drivers' nodes would triple its time.
DAC_NOISE = """
vsup vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100
xbias vcm ib1 ib2 ibd ibf vdd 0 bias_gen
vl1 vdd ib1 0.7
vl2 vdd ib2 0.7
vlf vdd ibf 0.7
xarray ibd {units} vdd 0 main_dac_array
{pairs}
vdp hp hold 0
vdn hn hold 0
vhold hold 0 dc 0.6 ac 1

* differential output current as a voltage, 1 V per A
hdp dp 0 vdp 1
hdn dn dp vdn -1

.control
set num_threads=1
set wr_singlescale
option sparse
noise v(dn) vhold dec 10 20 20k
setplot previous
wrdata noise_dac.txt onoise_spectrum
.endc
.end
"""


def dac_noise_deck(header, netlist):
    units = " ".join(f"d{k}" for k in range(28))
    pairs = [f"xpair{k} {'vdd 0' if 1 <= k <= 14 else '0 vdd'} d{k} hp hn vdd main_dac_pair" for k in range(28)]
    body = DAC_NOISE.replace("{units}", units).replace("{pairs}", "\n".join(pairs))
    guesses = BIAS_GUESS + ".nodeset " + " ".join(f"v(d{k})=0.62" for k in range(28)) + "\n"
    return head("characterise: main DAC noise", header, netlist) + body.replace(".control", guesses + ".control", 1)


# Guesses that let the operating point converge without gmin stepping at the four corners
# and the first mismatch samples: the bias generator's reference loop, the units' outputs
# one switch above the held nodes and the summing node. They move no result.
BIAS_GUESS = ".nodeset v(xbias.pg)={vdd-0.8} v(xbias.nd)=0.65 v(xbias.ng)=0.7 v(xbias.x)=0.6 v(xbias.a1)=0.63\n"
DAC_GUESSES = (BIAS_GUESS + ".nodeset " + " ".join(f"v(d{k})=0.62" for k in range(28)) + "\n"
               + ".nodeset v(sp)=0.6 v(sn)=0.6\n"
               + ".nodeset v(xdclk.n1)=1.6 v(xdclk.n2)=1.6 v(xdclk.n3)=0 v(xdclk.n4)=1.6 v(xdclk.ckb)=0 v(ckr)=1.6\n")


def driver_guesses(driver, selected, supply="1.6"):
    """The latches' states for a static select, so the operating point needs no gmin stepping."""
    high, low = (supply, "0") if selected else ("0", supply)
    return f".nodeset v({driver}.selb)={low} v({driver}.ga)={high} v({driver}.gb)={low} v({driver}.tail)=0\n"

FAST_UNIT = "@m.xfast.xu{k}.x{branch}cas.msky130_fd_pr__pfet_01v8_lvt[id]"
TAPS = ["vrefn", "xquant.tap1", "xquant.tap2", "xquant.tap3", "xquant.tap4", "xquant.tap5", "vrefp"]


def dac_deck(header, netlist, stop):
    units = " ".join(f"d{k}" for k in range(28))
    switches = []
    for k in range(28):
        # units 1 to 14 start on the negative side
        switches += [f"xsw{k} msel{k} ckr d{k} p{k} n{k} vdd 0 main_dac_switch", f"vup{k} p{k} hp 0", f"vun{k} n{k} hn 0"]
    buffers = [line for k in range(28) for line in
               (f"xbuf{k} {'selb_s' if 1 <= k <= 14 else 'sel_s'} 0 0 dvdd dvdd msel{k} sky130_fd_sc_hd__buf_1",
                f"cwsel{k} msel{k} 0 20f")]
    body = (DAC.replace("{units}", units).replace("{switches}", "\n".join(switches))
            .replace("{buffers}", "\n".join(buffers)))

    # the operating point is the transient's first point
    fast = [FAST_UNIT.format(k=k, branch=branch) for k in range(7) for branch in "si"]
    saves = ([f"i(vup{k}) i(vun{k})" for k in range(28)] + fast + [f"v({tap})" for tap in TAPS]
             + ["v(clk) v(xquant.ckq) v(dclk) i(vf2p) i(vf2n) v(x1p) v(x1n) v(sp) v(sn) i(vqp) i(vqn)"])
    prints = [f"let res_iu_{k} = i(vup{k})[0] + i(vun{k})[0]" for k in range(28)]
    prints += [f"let res_if_{'sum' if branch == 's' else 'int'}_{k} = "
               f"{FAST_UNIT.format(k=k, branch=branch)}[0]" for k in range(7) for branch in "si"]
    prints += [f"let res_ref{k} = v({tap})[0]" for k, tap in enumerate(TAPS)]
    prints += ["let res_s_p = v(sp)[0]", "let res_s_n = v(sn)[0]"]
    prints += [f"print {line.split()[1]}" for line in list(prints)]
    currents = " ".join(f"i(vup{k}) i(vun{k})" for k in range(28))
    control = (DAC_CONTROL.replace("{saves}", " ".join(saves)).replace("{unit_currents}", currents).replace("{stop}", stop)
               .replace("{op_print}", "\n".join(prints)))
    guesses = DAC_GUESSES + "".join(driver_guesses(f"xsw{k}.xdrv", 1 <= k <= 14) for k in range(28))
    guesses += "".join(driver_guesses(f"xfast.xu{k}.xdrv", k < 4) for k in range(7))
    return (head("characterise: DACs and quantizer", header, netlist, ["summer", "quantizer"], cells=True)
            + body + guesses + control)


# ---------------------------------------------------------------------------------------------
# loop filter: passives, amplifiers in their integrators, offset and noise

LOOP = """
vsup vdd 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 100

* passives, 10 mV across each resistor about 0.6 V, AC on the integrators' virtual grounds
va_ip a_ip 0 0.61
va_in a_in 0 0.61
va_gp a_gp 0 dc 0.6 ac 0
va_gn a_gn 0 dc 0.6 ac 0
va_xp a_xp 0 0.6
va_xn a_xn 0 0.6
xa a_ip a_in a_gp a_gn a_xp a_xn 0 int1_rc
vb_ip b_ip 0 0.61
vb_in b_in 0 0.61
vb_gp b_gp 0 dc 0.6 ac 0
vb_gn b_gn 0 dc 0.6 ac 0
vb_xp b_xp 0 0.6
vb_xn b_xn 0 0.6
xb b_ip b_in b_gp b_gn b_xp b_xn 0 int2_rc
vc_x1p c_x1p 0 0.61
vc_x1n c_x1n 0 0.61
vc_x2p c_x2p 0 0.61
vc_x2n c_x2n 0 0.61
vc_cm c_cm 0 0.61
vc_sp c_sp 0 0.6
vc_sn c_sn 0 0.6
xc c_x1p c_x1n c_x2p c_x2n c_sp c_sn c_cm 0 summer
vd_x d_x 0 0.6
vd_sp d_sp 0 0.6
vd_sn d_sn 0 0.6
xd d_x d_x d_x d_x d_sp d_sn d_x 0 summer

* bias generator, its main DAC output open
xbias vcm ib1 ib2 ibd ibf vdd 0 bias_gen

* Loop input about VCM. The servo adds the DC difference that holds x1 near its target
* through 1 GOhm into 1 F, so it is open in every AC and noise run. Its loop gain is kept
* near 40, because the Newton steps stall with a stiffer servo.
vdiff dif 0 dc 0 ac 0
binp inp 0 v = 0.6 + 0.5*(v(dif) + v(sv1))
binn inn 0 v = 0.6 - 0.5*(v(dif) + v(sv1))
vtarget1 tg1 0 0
bservo1 e1 0 v = -0.01*(v(x1p) - v(x1n) - v(tg1))
rservo1 e1 sv1 1g
cservo1 sv1 0 1

* First integrator, amplifier pins behind the loop probe. The main DAC at mid-scale is its
* measured total, half into each side and noiseless; its noise is added from the DAC deck.
xrc1 inp inn vgp vgn x1p x1n 0 int1_rc
vp1p g1p vgp dc 0 ac 0
vp1n g1n vgn dc 0 ac 0
xota1 g1p g1n x1p x1n vcm ib1 vdd 0 ota1
imp vdd vgp {dac_half}
imn vdd vgn {dac_half}
xsink vgp vgn 0 main_dac_sink

* Its load: the second integrator's network with its virtual ground and output held at
* VCM, the summing node with the fast DAC at the reset code, and the quantizer as its
* measured input capacitance, because the comparators' floating latch nodes slow every
* operating point.
xrc2 x1p x1n hold hold hold hold 0 int2_rc
vhold hold 0 0.6
xsum x1p x1n hold hold sp sn vcm 0 summer
xfast ibf vdd vdd vdd vdd 0 0 0 vdd sp sn hold hold vdd 0 fast_dac
cquantp sp 0 {c_quant}
cquantn sn 0 {c_quant}

* Second integrator alone, x1 driven. Its servo sets the x1 difference that holds x2 near
* its target, so ota2's pins are reached through R2 as in the loop. The fast DAC is left
* out here: half a unit of its reset code into this node would need a servo ten times
* stiffer.
bx1p x1ps 0 v = 0.6 + 0.5*v(sv2)
bx1n x1ns 0 v = 0.6 - 0.5*v(sv2)
rx1p x1ps y1p 10
rx1n x1ns y1n 10
vtarget2 tg2 0 0
bservo2 e2 0 v = -0.01*(v(x2p) - v(x2n) - v(tg2))
rservo2 e2 sv2 1g
cservo2 sv2 0 1
xrc2b y1p y1n vg2p vg2n x2p x2n 0 int2_rc
vp2p g2p vg2p dc 0 ac 0
vp2n g2n vg2n dc 0 ac 0
xota2 g2p g2n x2p x2n vcm ib2 vdd 0 ota2
xsumb y1p y1n x2p x2n spb snb vcm 0 summer
cquantbp spb 0 {c_quant}
cquantbn snb 0 {c_quant}
"""

LOOP_GUESSES = (BIAS_GUESS + ".nodeset v(xota1.n1p)=0.69 v(xota1.n1n)=0.69 v(xota2.n1p)=0.69 v(xota2.n1n)=0.69\n"
                ".nodeset v(vgp)=0.6 v(vgn)=0.6 v(vg2p)=0.6 v(vg2n)=0.6 v(sp)=0.6 v(sn)=0.6 v(spb)=0.6 v(snb)=0.6\n"
                + "".join(driver_guesses(f"xfast.xu{k}.xdrv", k < 4) for k in range(7)))

LOOP_CONTROL = """
.control
set num_threads=1
set wr_singlescale
option klu
let x1_0 = 0
let x2_0 = 0
let piece = 0
let steps = 0
let low = 0
let high = 0
let first = 0
let last = 0
let more = 0
op

* passives
let res_rin_p = 0.01/(-i(va_ip))
let res_rin_n = 0.01/(-i(va_in))
let res_r2_p = 0.01/(-i(vb_ip))
let res_r2_n = 0.01/(-i(vb_in))
let res_ra1_p = 0.01/(-i(vc_x1p))
let res_ra1_n = 0.01/(-i(vc_x1n))
let res_ra2_p = 0.01/(-i(vc_x2p))
let res_ra2_n = 0.01/(-i(vc_x2n))
let res_rz = 0.02/(-i(vc_cm))
let res_rs_p = 0.6/(-i(vd_sp))
let res_rs_n = 0.6/(-i(vd_sn))
print res_rin_p res_rin_n res_r2_p res_r2_n res_ra1_p res_ra1_n res_ra2_p res_ra2_n res_rz res_rs_p res_rs_n

* balance of the first integrator
let res_vin_balance = v(sv1)
let res_x1 = v(x1p) - v(x1n)
let res_x2 = v(x2p) - v(x2n)
let res_vg_cm = (v(vgp) + v(vgn))/2
print res_vin_balance res_x1 res_x2 res_vg_cm
let x1_0 = res_x1
let x2_0 = res_x2

* capacitors and ota1 with its load
alter va_gp ac = 1
alter va_gn ac = 1
alter vb_gp ac = 1
alter vb_gn ac = 1
alter vp1p ac = 0.5
alter vp1n ac = -0.5
ac dec 10 1 1e9
let c1p = i(va_xn)
let c1n = i(va_xp)
let c2p = i(vb_xn)
let c2n = i(vb_xp)
let x1 = v(x1p) - v(x1n)
let g1 = v(g1p) - v(g1n)
wrdata ac_ota1.txt c1p c1n c2p c2n x1 g1
alter va_gp ac = 0
alter va_gn ac = 0
alter vb_gp ac = 0
alter vb_gn ac = 0
alter vp1p ac = 0
alter vp1n ac = 0

* ota2 with its load
alter vp2p ac = 0.5
alter vp2n ac = -0.5
ac dec 10 1 1e9
let x2 = v(x2p) - v(x2n)
let g2 = v(g2p) - v(g2n)
wrdata ac_ota2.txt x2 g2
alter vp2p ac = 0
alter vp2n ac = 0

* Transfer of each amplifier in its loop, the servo's target swept outwards from zero in
* pieces until the gain has fallen below 0.4 of its first value, because points further
* out are slow. The servo leaves the output off zero by about 100 times the amplifier's
* offset, so the first piece's end moves by that much. The gain is the slope of the output
* against the servo's input.
{sweeps}{noise}.endc
.end
"""

LOOP_NOISE = """
* input-referred noise of the first integrator with its sinks and bias, by the sparse solver
option sparse
alter vdiff ac = 1
noise v(x1p, x1n) vdiff dec 10 20 20k
setplot previous
wrdata noise_loop.txt inoise_spectrum
"""


SWEEP = """setplot const
let piece = 0
let steps = floor(({sign}*0.4*{supply} - 1.08*x{n}_0)/{step})
if steps < 2
  let steps = 2
end
let low = 0
let high = (steps + 0.5)*{step}
let more = 1
while more
  dc vtarget{n} $&low $&high {step}
  let out = v(x{n}p) - v(x{n}n)
  let drive = v(sv{n})
  wrdata swing{n}{side}_$&piece out drive
  let m = length(out) - 1
  if piece = 0
    let first = (out[1] - out[0])/(drive[1] - drive[0])
  end
  let last = (out[m] - out[m - 1])/(drive[m] - drive[m - 1])
  setplot const
  let piece = piece + 1
  if last < 0.4*first or piece > 9
    let more = 0
  end
  let low = (steps + 1)*{step}
  let high = (steps + 2.5)*{step}
  let steps = steps + 2
end
"""


def loop_deck(header, netlist, supply, dac_half, c_quant, full):
    body = LOOP.replace("{dac_half}", f"{dac_half:.9g}").replace("{c_quant}", f"{c_quant:.6g}")
    sweeps = "".join(SWEEP.replace("{n}", str(n)).replace("{side}", side)
                     .replace("{sign}", sign).replace("{step}", step)
                     for n in (1, 2) for side, sign, step in (("p", "1", "0.05"), ("n", "-1", "-0.05")))
    control = (LOOP_CONTROL.replace("{sweeps}", sweeps).replace("{supply}", f"{supply:.4g}")
               .replace("{noise}", LOOP_NOISE if full else ""))
    return (head("characterise: loop filter", header, netlist, ["integrators", "summer"])
            + body + LOOP_GUESSES + control)


# ---------------------------------------------------------------------------------------------
# comparators: thresholds by bisection and the aperture, each on its own input

COMPARATORS = """
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tclk/2 - 0.15n} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
vramp ramp 0 0
"""

# One continuous run: it stops 40 ns after each rising edge, reads the decisions and sets the
# inputs for the next edge. Edge 0 settles the latches. Edges 1 to 10 halve each window,
# edges 11 and 12 check the result 0.5 mV either side, and edges 13 to 19 bisect the time
# before the edge at which a 1 mV/ns ramp through the threshold must cross it to flip the
# decision. Reltol 5e-5 moved no threshold by more than one step of 0.08 mV against 3e-5.
COMPARATOR_CONTROL = """
.control
set num_threads=1
option klu
option method=gear reltol=5e-5 rshunt=1e12
let tclk = {tclk}
let nominal = vector(7)
{nominals}
let lo = nominal - {window}
let hi = nominal + {window}
let th = nominal
let check = vector(7)*0
let rising = vector(7)*0
let rising[0] = 1
let rising[2] = 1
let rising[4] = 1
let rising[6] = 1
let dlo = vector(7)*0 + {delay_low}
let dhi = vector(7)*0 + {delay_high}
let k = 0
let q = 0
let value = 0
let stop_at = tclk/2 + 40e-9
let edge = 0
stop when time > $&stop_at
tran 1n {tstop} 0 20n
while edge < 20
  let k = 0
  while k < 7
    let q = 0
    if v(q$&k)[length(time) - 1] > v(vdd)[length(time) - 1]/2
      let q = 1
    end
    if edge >= 1 and edge <= 10
      if q
        let hi[k] = (lo[k] + hi[k])/2
      else
        let lo[k] = (lo[k] + hi[k])/2
      end
    end
    if edge = 11 and q = 0
      let check[k] = check[k] + 1
    end
    if edge = 12 and q = 1
      let check[k] = check[k] + 1
    end
    if edge >= 13
      if q = rising[k]
        let dhi[k] = (dlo[k] + dhi[k])/2
      else
        let dlo[k] = (dlo[k] + dhi[k])/2
      end
    end
    let th[k] = (lo[k] + hi[k])/2
    let value = th[k]
    if edge = 10
      let value = th[k] - 0.5e-3
    end
    if edge = 11
      let value = th[k] + 0.5e-3
    end
    alter vlev$&k dc = $&value
    let value = 1e6*((edge + 1.5)*tclk - (dlo[k] + dhi[k])/2)
    alter vtc$&k dc = $&value
    let k = k + 1
  end
  if edge = 12
    alter vramp dc = 1
  end
  let edge = edge + 1
  let stop_at = stop_at + tclk
  delete all
  stop when time > $&stop_at
  resume
end
let k = 0
while k < 7
  let res_th = th[k]
  let res_check = check[k]
  let res_tpre = (dlo[k] + dhi[k])/2
  echo "comparator $&k"
  print res_th res_check res_tpre
  let k = k + 1
end
.endc
.end
"""


def comparator_deck(header, netlist, common, references):
    lines = []
    nominals = []
    for k in range(7):
        positive, negative = references[k], references[6 - k]
        nominal = positive - negative
        # even comparators see rising ramps, odd ones falling ramps
        slope = "1e6" if k % 2 == 0 else "-1e6"
        lines += [f"vlev{k} lev{k} 0 {nominal:.9g}",
                  f"vtc{k} tc{k} 0 0",
                  f"by{k} y{k} 0 v = v(lev{k}) + v(ramp)*min(25m, max(-25m, {slope}*(time - 1e-6*v(tc{k}))))",
                  f"bip{k} ip{k} 0 v = {common:.9g} + 0.5*v(y{k})",
                  f"bin{k} in{k} 0 v = {common:.9g} - 0.5*v(y{k})",
                  f"vrp{k} rp{k} 0 {positive:.9g}",
                  f"vrn{k} rn{k} 0 {negative:.9g}",
                  f"xc{k} ip{k} in{k} rp{k} rn{k} clk q{k} qb{k} vdd 0 comparator"]
        nominals.append(f"let nominal[{k}] = {nominal:.9g}")
    control = (COMPARATOR_CONTROL.replace("{nominals}", "\n".join(nominals)).replace("{window}", "40e-3")
               .replace("{delay_low}", "5e-9").replace("{delay_high}", "17.8e-9").replace("{tclk}", f"{TCLK:.9g}")
               .replace("{tstop}", f"{19.5 * TCLK + 50e-9:.6g}"))
    text = head("characterise: comparators, thresholds and aperture", header, netlist)
    text += f".param tclk={TCLK:.9g}\n" + COMPARATORS + "\n".join(lines) + "\n" + control
    return text


# ---------------------------------------------------------------------------------------------
# figures from the runs

def crossing(x, y, level, start=0):
    """First x from index start on where y passes level, interpolated on log x."""
    above = y[start:] > level
    flips = np.flatnonzero(above[1:] != above[:-1])
    if flips.size == 0:
        raise Failed(f"no crossing of {level:g}")
    i = start + flips[0]
    fraction = (level - y[i]) / (y[i + 1] - y[i])
    return float(np.exp(np.log(x[i]) + fraction * (np.log(x[i + 1]) - np.log(x[i]))))


def time_crossing(t, y, level, after):
    i = np.flatnonzero((t[:-1] >= after) & ((y[:-1] - level) * (y[1:] - level) <= 0) & (y[:-1] != y[1:]))
    if i.size == 0:
        raise Failed(f"no crossing of {level:g} after {after:g} s")
    i = i[0]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def complex_columns(table, count):
    return [table[:, 1 + 2 * n] + 1j * table[:, 2 + 2 * n] for n in range(count)]


def half_gain_outputs(positive, negative):
    """Outputs either side where the slope of output against input falls to half its value at zero."""
    table = np.vstack([negative[::-1], positive[1:]])
    output, drive = table[:, 1], table[:, 2]
    middle = (output[1:] + output[:-1]) / 2
    gain = np.diff(output) / np.diff(drive)
    # a median of three against the odd point that the solver's tolerance leaves
    padded = np.concatenate([gain[:1], gain, gain[-1:]])
    gain = np.median(np.vstack([padded[:-2], padded[1:-1], padded[2:]]), axis=0)
    relative = gain / np.interp(0, middle, gain)
    found = []
    for side in (middle > 0, middle < 0):
        x, r = np.abs(middle[side]), relative[side]
        order = np.argsort(x)
        x, r = x[order], r[order]
        low = np.flatnonzero(r < 0.5)
        if low.size == 0 or low[0] == 0:
            raise Failed("the gain does not fall to half within the sweep")
        i = low[0]
        found.append(float(x[i - 1] + (0.5 - r[i - 1]) * (x[i] - x[i - 1]) / (r[i] - r[i - 1])))
    return found


def noise_fit(table):
    """White and 1 kHz flicker densities of S = white^2 + flicker^2 * 1000/f, fitted in relative error."""
    frequency, density = table[:, 0], table[:, 1]
    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), 1e3 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker <= 0:
        raise Failed(f"noise fit gave white {white:.3g} and flicker {flicker:.3g} V^2/Hz")
    error = np.max(np.abs((white + flicker * 1e3 / frequency) / power - 1))
    progress(f"noise fit: largest error {100 * error:.1f} % in power")
    return float(np.sqrt(white)), float(np.sqrt(flicker))


# Bounds that catch a failed measurement. A design slip must reach the model and fail its rows there.
SANE = {"rin": (40e3, 60e3), "r2": (160e3, 240e3), "ra1": (80e3, 125e3), "ra2": (75e3, 115e3),
        "rz": (80e3, 120e3), "rs": (270e3, 420e3), "c1": (12e-12, 20e-12), "c2": (1.5e-12, 2.5e-12),
        "cs": (0.1e-12, 1e-12), "ota1_a0": (1e3, 1e6), "ota1_gbw": (3e6, 80e6), "ota1_swing": (0.4, 1.75),
        "ota2_a0": (1e3, 1e6), "ota2_gbw": (3e6, 80e6), "ota2_swing": (0.4, 1.75), "iu_main": (0.05e-6, 2e-6),
        "if_sum": (0.02e-6, 2e-6), "if_int": (0.02e-6, 2e-6), "th": (-0.2, 0.2), "t_pre": (0.5e-9, 20e-9),
        "t_dac": (0.5e-9, 20e-9), "t_on": (0.5e-9, 20e-9), "t_off": (0.5e-9, 20e-9), "t_fast_on": (0.5e-9, 20e-9),
        "t_fast_off": (0.5e-9, 20e-9), "noise_white": (5e-9, 300e-9), "noise_flicker_1k": (1e-9, 1e-6),
        "ota1_offset": (-20e-3, 20e-3)}


def checked(values):
    for name, value in values.items():
        low, high = SANE[re.sub(r"_\d+$", "", name)]
        if not low <= value <= high:
            raise Failed(f"{name} = {value:.6g} outside {low:g} to {high:g}")
    return values


def characterise(work, header, netlist, supply, full):
    values = {}

    # DACs and quantizer
    # A DC run needs neither the switching times nor the noise, so its transient stops after the
    # quantizer's clock edge and the model keeps its nominal switching time.
    dac = run_deck(work, "dac", dac_deck(header, netlist, "58n" if full else "3n"))
    if full:
        run_deck(work, "dac_noise", dac_noise_deck(header, netlist))
    for k in range(28):
        values[f"iu_main_{k}"] = dac[f"res_iu_{k}"]
    for k in range(7):
        values[f"if_sum_{k}"] = dac[f"res_if_sum_{k}"]
        values[f"if_int_{k}"] = dac[f"res_if_int_{k}"]

    if full:
        # Each unit's switching carries charge from its gates and its drain node, so its current
        # does not step cleanly. We take the time of the ideal step that moves the same charge,
        # after the retiming clock's falling edge, for every main DAC unit turning on (to the n side)
        # and off, and for one fast DAC unit. The fast DAC's step is read on its second-integrator
        # branch, whose outputs are held; its summing-node branch hangs on the summing node, which
        # moves with the step.
        table = data(work, "step.txt", 62)
        time, clock, buffered, retiming, fast_p, fast_n = table[:, :6].T
        units = table[:, 6:].T
        events = ((16e-9, 28e-9), (46e-9, 58e-9))

        def step_delay(steered, unit, window_times, name):
            start, end = window_times
            window = (time >= start) & (time <= end)
            first, last = steered[window][0], steered[window][-1]
            if abs(abs(first - last) / (2 * unit) - 1) > 0.02:
                raise Failed(f"{name} steered from {first:.4g} A to {last:.4g} A, its current is {unit:.4g} A")
            step = start + np.trapezoid((steered[window] - last) / (first - last), time[window])
            return step - time_crossing(time, retiming, retiming.max() / 2, start - 1.5e-9)

        # The transient's time points fall differently about the two events, which moves every step
        # read in one event by the same few tens of picoseconds. Each event has 14 units turning each
        # way, so we take every time against the mean of its own event, and the fast unit against
        # the main units' mean in the same event.
        raw = {}
        for k in range(28):
            steered = units[2 * k] - units[2 * k + 1]
            first_on = not 1 <= k <= 14
            for direction, index in (("on", 0 if first_on else 1), ("off", 1 if first_on else 0)):
                raw[k, direction] = (index, step_delay(steered, values[f"iu_main_{k}"], events[index], f"main unit {k}"))
        centre = [np.mean([delay for index, delay in raw.values() if index == event]) for event in (0, 1)]
        for (k, direction), (index, delay) in raw.items():
            values[f"t_{direction}_{k}"] = delay - centre[index] + np.mean(centre)
        values["t_fast_on"] = step_delay(fast_p - fast_n, values["if_int_4"], events[0], "fast unit 4") - centre[0] + np.mean(centre)
        values["t_fast_off"] = step_delay(fast_p - fast_n, values["if_int_4"], events[1], "fast unit 4") - centre[1] + np.mean(centre)
        progress(f"events' mean steps {centre[0] * 1e9:.4f} and {centre[1] * 1e9:.4f} ns")
        on = np.array([values[f"t_on_{k}"] for k in range(28)])
        off = np.array([values[f"t_off_{k}"] for k in range(28)])
        values["t_dac"] = float(np.mean(np.concatenate([on, off])))
        progress(f"main DAC steps {values['t_dac'] * 1e9:.4f} ns after the clock's falling edge; on less off "
                 f"{np.mean(on - off) * 1e12:.1f} ps mean, {np.std(on - off) * 1e12:.1f} ps sigma over the units; "
                 f"fast unit on/off {values['t_fast_on'] * 1e9:.4f}/{values['t_fast_off'] * 1e9:.4f} ns")
    else:
        time, clock, buffered = data(work, "step.txt", 62)[:, :3].T
    half = clock.max() / 2
    clock_buffer = time_crossing(time, buffered, half, 0.5e-9) - time_crossing(time, clock, half, 0.5e-9)
    progress(f"quantizer clock buffer {clock_buffer * 1e12:.0f} ps")

    table = data(work, "summing.txt", 7)
    frequency = table[:, 0]
    x1, vs, into_quantizer = complex_columns(table, 3)
    at = np.argmin(abs(frequency - 1e6))
    c_quant = float((into_quantizer[at] / vs[at]).imag / (2 * np.pi * frequency[at]))

    # loop filter
    dac_total = sum(values[f"iu_main_{k}"] for k in range(28))
    loop = run_deck(work, "loop", loop_deck(header, netlist, supply, dac_total / 2, c_quant, full))
    if abs(loop["res_x1"]) > 0.5 or abs(loop["res_x2"]) > 0.5 or abs(loop["res_vg_cm"] - 0.6) > 0.05:
        raise Failed(f"loop not balanced: x1 {loop['res_x1']:.3g} V, x2 {loop['res_x2']:.3g} V, "
                     f"virtual ground {loop['res_vg_cm']:.3g} V")
    for name in ("rin", "r2", "ra1", "ra2", "rs"):
        values[name] = (loop[f"res_{name}_p"] + loop[f"res_{name}_n"]) / 2
    values["rz"] = loop["res_rz"]

    # summing node: the pole of vs/x1 with x2 held, cs = 1/(2 pi f Rpar)
    rpar = 1 / (1 / values["ra1"] + 1 / values["ra2"] + 1 / values["rz"] + 1 / values["rs"])
    transfer = abs(vs / x1)
    pole = crossing(frequency, transfer, transfer[0] / np.sqrt(2))
    values["cs"] = 1 / (2 * np.pi * pole * rpar)
    progress(f"summing node pole {pole / 1e6:.2f} MHz, Rpar {rpar / 1e3:.2f} kOhm, "
             f"DC gain {transfer[0]:.4f} against Rpar/Ra1 {rpar / values['ra1']:.4f}, "
             f"quantizer {c_quant * 1e15:.0f} fF a side")

    table = data(work, "ac_ota1.txt", 13)
    frequency = table[:, 0]
    c1p, c1n, c2p, c2n, x1, g1 = complex_columns(table, 6)
    at = np.argmin(abs(frequency - 1e5))
    omega = 2 * np.pi * frequency[at]
    values["c1"] = float(abs(c1p[at].imag) + abs(c1n[at].imag)) / (2 * omega)
    values["c2"] = float(abs(c2p[at].imag) + abs(c2n[at].imag)) / (2 * omega)
    gain1 = abs(x1 / g1)
    values["ota1_a0"] = float(gain1[0])
    values["ota1_gbw"] = crossing(frequency, gain1, 1.0, np.searchsorted(frequency, 1e5))
    table = data(work, "ac_ota2.txt", 5)
    x2, g2 = complex_columns(table, 2)
    gain2 = abs(x2 / g2)
    values["ota2_a0"] = float(gain2[0])
    values["ota2_gbw"] = crossing(frequency, gain2, 1.0, np.searchsorted(frequency, 1e5))

    # The servo leaves x1 a little off zero, which the amplifier's pins carry as x1/A1. The
    # main DAC's mismatch is no part of the offset, because the model has its unit currents.
    values["ota1_offset"] = loop["res_x1"] / values["ota1_a0"] - loop["res_vin_balance"]

    for amplifier in (1, 2):
        sides = half_gain_outputs(*(np.vstack([data(work, piece.name, 3) for piece in
                                               sorted(work.glob(f"swing{amplifier}{side}_*"),
                                                      key=lambda path: int(path.name.split("_")[1]))])
                                    for side in "pn"))
        progress(f"ota{amplifier} swing {sides[0]:.3f} V and -{sides[1]:.3f} V")
        values[f"ota{amplifier}_swing"] = float(np.mean(sides))

    if full:
        # the main DAC's differential current noise through Rin, added to the loop's own
        loop_noise, dac_noise = data(work, "noise_loop.txt", 2), data(work, "noise_dac.txt", 2)
        if not np.allclose(loop_noise[:, 0], dac_noise[:, 0]):
            raise Failed("the two noise runs have different frequencies")
        dac_part = (values["rin"] * dac_noise[:, 1]) ** 2
        density = np.sqrt(loop_noise[:, 1] ** 2 + dac_part)
        progress(f"main DAC {100 * np.mean(dac_part / density ** 2):.0f} % of the noise power, mean over the points")
        values["noise_white"], values["noise_flicker_1k"] = noise_fit(np.column_stack([loop_noise[:, 0], density]))

        # comparators on inputs at the summing node's common mode and references at the
        # ladder's taps, both from the DAC deck's operating point
        common = (dac["res_s_p"] + dac["res_s_n"]) / 2
        references = [dac[f"res_ref{k}"] for k in range(7)]
        run_deck(work, "comparators", comparator_deck(header, netlist, common, references))
        output = (work / "comparators.log").read_text()
        found = re.findall(r"^comparator (\d)\s*\nres_th = (\S+)\s*\nres_check = (\S+)\s*\nres_tpre = (\S+)",
                           output, re.M)
        if [int(k) for k, *_ in found] != list(range(7)):
            raise Failed("comparator results incomplete")
        apertures = []
        for k, threshold, check, aperture in found:
            k, threshold, aperture = int(k), float(threshold), float(aperture)
            nominal = references[k] - references[6 - k]
            if float(check) != 2:
                raise Failed(f"comparator {k} did not decide both ways 0.5 mV about its threshold")
            if abs(threshold - nominal) > 39.8e-3 or not 5.2e-9 < aperture < 17.6e-9:
                raise Failed(f"comparator {k}: threshold {threshold:.5g} V or aperture {aperture:.3g} s "
                             "at its window's edge")
            values[f"th_{k}"] = threshold
            apertures.append(aperture)
        progress(f"apertures {' '.join(f'{a * 1e9:.2f}' for a in apertures)} ns at the comparator's clock")
        values["t_pre"] = float(np.mean(apertures)) - clock_buffer
    return checked(values)


ORDER = (["rin", "ra1", "ra2", "rz", "rs", "r2", "c1", "c2", "cs", "ota1_a0", "ota1_gbw", "ota1_swing",
          "ota2_a0", "ota2_gbw", "ota2_swing"] + [f"iu_main_{k}" for k in range(28)]
         + [f"if_sum_{k}" for k in range(7)] + [f"if_int_{k}" for k in range(7)] + [f"th_{k}" for k in range(7)]
         + ["t_pre", "t_dac"] + [f"t_on_{k}" for k in range(28)] + [f"t_off_{k}" for k in range(28)]
         + ["t_fast_on", "t_fast_off", "noise_white", "noise_flicker_1k", "ota1_offset"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dc", action="store_true", help="leave out the comparators and the noise")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / ("charac_dc" if args.dc else "charac")
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"characterise: {missing} is not set")
    Path(args.out).unlink(missing_ok=True)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    (work / ".spiceinit").write_text(SPICEINIT)

    try:
        values = characterise(work, header, netlist, supply, not args.dc)
    except Failed as failure:
        sys.exit(f"characterise: {failure}")
    used = os.times()
    seconds = used.user + used.system + used.children_user + used.children_system

    Path(args.out).write_text("".join(f"{name} {values[name]:.9g}\n" for name in ORDER if name in values))
    print(f"charac_cpu_s = {seconds:.1f}")
    print(f"ota1_gbw_mhz = {values['ota1_gbw'] / 1e6:.3f}")
    print(f"ota2_gbw_mhz = {values['ota2_gbw'] / 1e6:.3f}")
    print(f"cs_ff = {values['cs'] * 1e15:.1f}")
    if "t_dac" in values:
        skew = [values[f"t_on_{k}"] - values[f"t_off_{k}"] for k in range(28)]
        print(f"t_dac_ns = {values['t_dac'] * 1e9:.4f}")
        print(f"dac_on_off_mean_ps = {np.mean(skew) * 1e12:.2f}")
        print(f"dac_on_off_sigma_ps = {np.std(skew) * 1e12:.2f}")
        print(f"t_fast_on_ns = {values['t_fast_on'] * 1e9:.4f}")
        print(f"t_fast_off_ns = {values['t_fast_off'] * 1e9:.4f}")
    if "t_pre" in values:
        print(f"t_pre_ns = {values['t_pre'] * 1e9:.3f}")


if __name__ == "__main__":
    main()
