ennlux noise: output noise and the single-photoelectron peak
* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
xaval   cathode cell    sipm_avalanche t0=50n

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The default solver is kept because KLU breaks .noise. Output noise is
* integrated from 10 kHz to 10 GHz, which holds the whole channel band.
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vvctrl dec 20 1e4 1e10
setplot noise2
let noise_rms = onoise_total + 0
setplot noise1
let density = onoise_spectrum
wrdata noise_spectrum.txt density
let total = noise_rms + 0*density
wrdata noise_total.txt total

save outp outn
tran 20p 150n
let vdiff = v(outp) - v(outn)
wrdata spe.txt vdiff
.endc
.end
