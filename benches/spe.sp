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
let drop = v(vdd) - v(xdut.sigp)
let src1 = v(xdut.xcore.xstage1.srcp)
let src3 = v(xdut.xcore.xstage3.srcp)
let tri1 = v(vctrl) - src1
let outcm = (v(outp) + v(outn))/2
echo "op_in_v = $&vin"
echo "op_rcg_drop_v = $&drop"
echo "op_stage1_source_v = $&src1"
echo "op_stage3_source_v = $&src3"
echo "op_stage1_triode_vgs_v = $&tri1"
echo "op_out_cm_v = $&outcm"

save outp outn
tran 20p 150n
let vdiff = v(outp) - v(outn)
wrdata spe.txt vdiff
.endc
.end
