ennlux model blocks: operating point, codes, poles, gain against Vctrl and the buffer
* ---------------------------------------------------------------------------
* model_blocks.sp : transistor runs that the model is fitted to
* ---------------------------------------------------------------------------
* Run by model.py.

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/model_blocks.spice

* ---------------------------------------------------------------------------
* options
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* Codes are read at 32 and with one bit changed from it, in the order of
* model_codes.txt: 32, 33, 34, 36, 40, 48, 31, then 32 with done low.
.control
set wr_singlescale
set wr_vecnames
* operating point at code 32
op
let supply_v = v(avdd_s)
set supply = "$&supply_v"
let vin_dc = v(in)
let vcm = (v(outp) + v(outn))/2
let vdiff_32 = v(outp) - v(outn)
echo "op_in_v = $&vin_dc"
echo "op_out_cm_v = $&vcm"
wrdata model_op.txt vin_dc vcm vdiff_32
destroy all

* codes, one bit set above 32, then 31, then 32 with done low
alter vd0 dc = $supply
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
set appendwrite
unset wr_vecnames
destroy all
alter vd0 dc = 0

alter vd1 dc = $supply
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vd1 dc = 0

alter vd2 dc = $supply
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vd2 dc = 0

alter vd3 dc = $supply
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vd3 dc = 0

alter vd4 dc = $supply
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vd4 dc = 0

alter vd0 dc = $supply
alter vd1 dc = $supply
alter vd2 dc = $supply
alter vd3 dc = $supply
alter vd4 dc = $supply
alter vd5 dc = 0
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $supply

alter vdone dc = 0
op
let vdiff = v(outp) - v(outn)
wrdata model_codes.txt vdiff
destroy all
alter vdone dc = $supply
unset appendwrite
set wr_vecnames

* Large signal: stage 1's input raised from 0 to 48 mV, the side that pulses
* take. The test sources drive it negative, so their levels are negated.
let level = 0
while level < 13
  let half = 0.002*level
  let minus = -half
  alter vtestp dc = $&minus
  alter vtestn dc = $&half
  op
  let vin_stage = 2*half
  let vdiff = v(outp) - v(outn)
  wrdata model_large.txt vin_stage vdiff
  set appendwrite
  unset wr_vecnames
  destroy all
  let level = level + 1
end
alter vtestp dc = 0
alter vtestn dc = 0
unset appendwrite
set wr_vecnames

* cascade, stage 1 input to the outputs
ac dec 20 1e5 1e10
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
wrdata model_cascade.txt gain_re gain_im
destroy all

* gain against Vctrl at 10 MHz
let step = 0
while step < 21
  let vset = 0.8 + 0.05*step
  alter vvctrl dc = $&vset
  ac lin 1 10e6 10e6
  let gain_db = db(mag(v(outp) - v(outn)))
  let vctrl_v = vset + 0*gain_db
  wrdata model_gain.txt vctrl_v gain_db
  set appendwrite
  unset wr_vecnames
  destroy all
  let step = step + 1
end
alter vvctrl dc = 1.8
unset appendwrite
set wr_vecnames

* buffer: input impedance and transimpedance
alter vtestp acmag = 0
alter vtestn acmag = 0
alter itest acmag = 1
ac dec 20 1e5 1e10
let zin_re = real(v(in)/i(vmeter))
let zin_im = imag(v(in)/i(vmeter))
let zt_re = real((v(sigp) - v(sign))/i(vmeter))
let zt_im = imag((v(sigp) - v(sign))/i(vmeter))
let ztotal_re = real((v(outp) - v(outn))/i(vmeter))
let ztotal_im = imag((v(outp) - v(outn))/i(vmeter))
wrdata model_buffer.txt zin_re zin_im zt_re zt_im ztotal_re ztotal_im
.endc
.end
