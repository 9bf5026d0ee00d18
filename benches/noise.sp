ennlux noise: output noise and the single-photoelectron peak
* ---------------------------------------------------------------------------
* noise.sp : output noise and single-photoelectron peak
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
xaval   cathode cell    sipm_avalanche t0=50n

* reference source for .noise, which only the output noise is read from
vnref   nref    0       dc 0 ac 1
rnref   nref    0       1k

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The default solver is kept because KLU breaks .noise. The spectrum runs
* from 10 kHz to 10 GHz, which holds the whole channel band.
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vnref dec 20 1e4 1e10
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density

save outp outn
tran 20p 150n
let vdiff = v(outp) - v(outn)
wrdata spe.txt vdiff
.endc
.end
