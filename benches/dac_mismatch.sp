dac_mismatch: main DAC unit currents in one mismatch sample

vdd vdd 0 {vdd}
* reference current from the bench; the row judges the spread, not the value
ib ib 0 6u

xa ib d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 vdd 0 main_dac_array

* each unit into a held switch node, as with the pair on
vm0 d0 0 0.62
vm1 d1 0 0.62
vm2 d2 0 0.62
vm3 d3 0 0.62
vm4 d4 0 0.62
vm5 d5 0 0.62
vm6 d6 0 0.62
vm7 d7 0 0.62
vm8 d8 0 0.62
vm9 d9 0 0.62
vm10 d10 0 0.62
vm11 d11 0 0.62
vm12 d12 0 0.62
vm13 d13 0 0.62
vm14 d14 0 0.62
vm15 d15 0 0.62
vm16 d16 0 0.62
vm17 d17 0 0.62
vm18 d18 0 0.62
vm19 d19 0 0.62
vm20 d20 0 0.62
vm21 d21 0 0.62
vm22 d22 0 0.62
vm23 d23 0 0.62
vm24 d24 0 0.62
vm25 d25 0 0.62
vm26 d26 0 0.62
vm27 d27 0 0.62

.control
set num_threads=1
op
let unit_count = 28
set unit_source = vm
let unit_floor = 0.3e-6
.include "$ROOT/benches/measure/unit_sigma.spice"
.endc
.end
