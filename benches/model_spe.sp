ennlux model spe: single-photoelectron pulse through the Verilog-A model
* ---------------------------------------------------------------------------
* model_spe.sp : SPE pulse through the fitted model
* ---------------------------------------------------------------------------
* Run by model.py, which writes the fitted card model_card.spice first. The
* avalanche and the run are those of spe.sp.

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/model_channel.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
xaval   cathode cell    sipm_avalanche t0=50n

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 20p 150n
let vdiff = v(outp) - v(outn)
wrdata model_spe.txt vdiff
.endc
.end
