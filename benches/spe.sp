ennlux spe: single-photoelectron pulse at maximum gain
* ---------------------------------------------------------------------------
* spe.sp : single-photoelectron pulse at maximum gain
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

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let vin = v(in)
let drop = v(avdd) - v(xdut.sigp)
let outcm = (v(outp) + v(outn))/2
echo "op_in_v = $&vin"
echo "op_rcg_drop_v = $&drop"
echo "op_out_cm_v = $&outcm"

save outp outn
tran 20p 150n
let vdiff = v(outp) - v(outn)
wrdata spe.txt vdiff
.endc
.end
