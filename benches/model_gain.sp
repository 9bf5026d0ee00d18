ennlux model gain: gain of the Verilog-A model against Vctrl at 100 kHz
* ---------------------------------------------------------------------------
* model_gain.sp : model's gain against Vctrl
* ---------------------------------------------------------------------------
* Run by model/records.py with the fitted card. itest drives the anode, and
* the script divides the transfer to the outputs by the fitted rt. At
* 100 kHz the sensor takes 0.1 % of the current and the poles nothing.

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/model_channel.spice
.option num_threads=1

itest   0       in      dc 0 ac 1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
let step = 0
while step < 21
  let vset = 0.8 + 0.05*step
  alter vvctrl dc = $&vset
  ac lin 1 1e5 1e5
  let transfer = mag(v(outp) - v(outn))
  let vctrl_v = vset + 0*transfer
  wrdata model_gain_model.txt vctrl_v transfer
  set appendwrite
  unset wr_vecnames
  destroy all
  let step = step + 1
end
.endc
.end
