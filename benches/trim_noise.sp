ennlux trim noise: channel noise at the comparator's filtered inputs
* ---------------------------------------------------------------------------
* trim_noise.sp : noise at the comparator, sizes the search's noise
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/trim_channel.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* The code is the search's first trial code (32) with done low, and the
* comparator rests in reset with the clock low.
vhi     hi      0       {vdd}
rd0     0       d0      1k
rd1     0       d1      1k
rd2     0       d2      1k
rd3     0       d3      1k
rd4     0       d4      1k
rd5     hi      d5      1k
rdone   0       done    1k
rsearch 0       search_en 1k
rtest   0       test_en 1k
rload   0       load    1k

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The default solver is kept because KLU breaks .noise. With iref as the
* input, inoise is the output noise over the gain from the injected current,
* which the bench script needs to size noise_sigma. The output at code 32 is
* logged to compare with the search's first trial, as a check of the draw.
.control
set wr_singlescale
set wr_vecnames
op
let offset_mv = 1e3 * (v(outp) - v(outn))
echo "output at code 32: $&offset_mv mV"
noise v(xdut.xcmp.filtp, xdut.xcmp.filtn) iref dec 20 1e4 1e10
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata trim_noise.txt output input
.endc
.end
