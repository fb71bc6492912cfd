modulator_tone: whole modulator on transistors, coherent sine record for a spectrum
.include "$ROOT/benches/modulator_fixture.spice"

* 9 cycles in 4096 clocks puts the tone at 5625 Hz and its second and third harmonics at
* 11.25 and 16.875 kHz, inside the band; -3 dBFS is 0.4248 V differential peak
.param tone_bins=9
.param record=4096
.param settle=64
.param tone_dbfs=-3
.csparam tone_hz={tone_bins*2.56e6/record}
.csparam tone_peak={0.3*10**(tone_dbfs/20)}
.csparam t_stop={(3+settle+record+1)*ts}

* start at zero input with both integrators at zero, as the model does
.ic v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.ic v(xdut.vgp)=0.6 v(xdut.vgn)=0.6 v(xdut.vg2p)=0.6 v(xdut.vg2n)=0.6

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(dvdd)
option klu
option reltol=2e-3 abstol=1e-11 vntol=1e-5
option xtrtol=7

* the fixture's DC inputs become sines from time zero, in antiphase about VCM
alter @vinp_src[sin] = [ 0.6 $&tone_peak $&tone_hz ]
alter @vinn_src[sin] = [ 0.6 -$&tone_peak $&tone_hz ]
tran 10n $&t_stop 0 40n

* code bits for the post script, which reads one code a period
let codeval = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(dvdd)
wrdata codes_raw.txt codeval
echo "tone_hz = $&tone_hz"
echo "tone_peak_v = $&tone_peak"
.endc
.end
