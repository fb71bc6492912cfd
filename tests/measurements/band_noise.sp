band_noise test: 1 MOhm of thermal noise through a 5 kHz pole, added to a unity-gain path
vsig in 0 dc 0 ac 1
rsig in 0 1k
eplus xp 0 in 0 0.5
eminus outn 0 in 0 -0.5
eadd outp xp n 0 1
rnoise n 0 1meg
cnoise n 0 31.831p

.control
set num_threads=1
op
set noise_plus = outp
set noise_minus = outn
set noise_source = vsig
.include "$ROOT/benches/measure/band_noise.spice"
.endc
.end
