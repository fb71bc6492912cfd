unit_sigma test: 28 unit currents of known mean and spread
iu0 0 d0 0.42570u
iu1 0 d1 0.43172u
iu2 0 d2 0.42828u
iu3 0 d3 0.43430u
iu4 0 d4 0.43086u
iu5 0 d5 0.42742u
iu6 0 d6 0.43344u
iu7 0 d7 0.43000u
iu8 0 d8 0.42656u
iu9 0 d9 0.43258u
iu10 0 d10 0.42914u
iu11 0 d11 0.42570u
iu12 0 d12 0.43172u
iu13 0 d13 0.42828u
iu14 0 d14 0.43430u
iu15 0 d15 0.43086u
iu16 0 d16 0.42742u
iu17 0 d17 0.43344u
iu18 0 d18 0.43000u
iu19 0 d19 0.42656u
iu20 0 d20 0.43258u
iu21 0 d21 0.42914u
iu22 0 d22 0.42570u
iu23 0 d23 0.43172u
iu24 0 d24 0.42828u
iu25 0 d25 0.43430u
iu26 0 d26 0.43086u
iu27 0 d27 0.42742u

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
