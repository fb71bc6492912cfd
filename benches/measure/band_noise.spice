* noise of v(noise_plus, noise_minus) referred to noise_source, 20 Hz to 20 kHz and at 1 and 10 kHz

* A failed noise run makes no plot, so the totals are read from the plot it makes, never
* from the one before it, which is left at const.
setplot const
let noise_vrms = -1
noise v($noise_plus, $noise_minus) $noise_source dec 20 20 20k
let noise_vrms = inoise_total
let noise_ok = 0
if (noise_vrms > 0) & (noise_vrms < 1)
  let noise_ok = 1
end
if noise_ok = 0
  echo "band_noise: no input-referred noise over the band"
  quit 1
end
let noise_uv_rms = 1e6*noise_vrms
let noise_dbfs = 20*log10(noise_vrms/0.4243)
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_dbfs = $&noise_dbfs"

* spot densities from a two-point run, whose spectrum is the plot before its totals
noise v($noise_plus, $noise_minus) $noise_source lin 2 1k 10k
setplot previous
let noise_spot = vector(2)
let noise_spot[0] = -1
let noise_spot[1] = -1
if length(frequency) = 2
  if (abs(frequency[0]-1e3) < 1) & (abs(frequency[1]-1e4) < 1)
    let noise_spot = inoise_spectrum
  end
end
if (noise_spot[0] <= 0) | (noise_spot[1] <= 0)
  echo "band_noise: no spot densities at 1 kHz and 10 kHz"
  quit 1
end
let noise_nv_1k = 1e9*noise_spot[0]
let noise_nv_10k = 1e9*noise_spot[1]
echo "noise_nv_10k = $&noise_nv_10k"
echo "noise_nv_1k = $&noise_nv_1k"
