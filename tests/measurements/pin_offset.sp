pin_offset test: an amplifier of gain 5000 with a 2.3 mV input offset in a differential DC loop
vin src 0 0.6
rinp src vgp 50k
rinn src vgn 50k

* outputs about a common mode 12.3 mV above 0.6 V
vcmref cmref 0 0.6123
vos offset vgn 2.3m
eoutp x1p cmref vgp offset 2500
eoutn x1n cmref offset vgp 2500
gfbp vgp 0 x1p x1n 10u
gfbn vgn 0 x1n x1p 10u

.control
set num_threads=1
op
let pin_difference = v(vgp)-v(vgn)
let pin_output = v(x1p)-v(x1n)
let pin_common = (v(x1p)+v(x1n))/2 - 0.6
let pin_output_max = 0.3
let pin_common_max = 0.15
.include "$ROOT/benches/measure/pin_offset.spice"
.endc
.end
