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
let units = vector(28)
let units[0] = i(vm0)
let units[1] = i(vm1)
let units[2] = i(vm2)
let units[3] = i(vm3)
let units[4] = i(vm4)
let units[5] = i(vm5)
let units[6] = i(vm6)
let units[7] = i(vm7)
let units[8] = i(vm8)
let units[9] = i(vm9)
let units[10] = i(vm10)
let units[11] = i(vm11)
let units[12] = i(vm12)
let units[13] = i(vm13)
let units[14] = i(vm14)
let units[15] = i(vm15)
let units[16] = i(vm16)
let units[17] = i(vm17)
let units[18] = i(vm18)
let units[19] = i(vm19)
let units[20] = i(vm20)
let units[21] = i(vm21)
let units[22] = i(vm22)
let units[23] = i(vm23)
let units[24] = i(vm24)
let units[25] = i(vm25)
let units[26] = i(vm26)
let units[27] = i(vm27)
let mu = mean(units)
let dev = units - mu
let sigma = sqrt(mean(dev * dev) * 28 / 27)
let unit_sigma = 100 * sigma / mu
let unit_ua = 1e6 * mu
if unit_ua < 0.3
  echo "dac_mismatch: unit current $&unit_ua uA, array not biased"
  quit 1
end
echo "unit_sigma_pct = $&unit_sigma"
echo "unit_current_ua = $&unit_ua"
.endc
.end
