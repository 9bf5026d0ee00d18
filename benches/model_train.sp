ennlux model train: seeded Poisson train of SPE pulses through the Verilog-A model
* ---------------------------------------------------------------------------
* model_train.sp : SPE train through the fitted model
* ---------------------------------------------------------------------------
* Run by model/records.py, which writes model_card.spice and the train
* model_train.spice (source itrain and the run's length train_stop).

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/model_channel.spice
.include model_train.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* Steps reach 100 ns between pulses. A 10 ns limit gave the same shift
* within 0.01 % on a 500-pulse train at 2 Mcps.
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 100n $&train_stop 0 100n
let vdiff = v(outp) - v(outn)
wrdata model_train.txt vdiff
.endc
.end
