ennlux cascade: bandwidth from the first stage's input to the outputs
* ---------------------------------------------------------------------------
* cascade.sp : bandwidth from stage 1's input to the outputs
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/cascade_blocks.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
let drop = v(avdd) - v(sigp)
let src1 = v(xcore.xstage1.srcp)
let tri1 = v(vctrl) - src1
echo "op_rcg_drop_v = $&drop"
echo "op_stage1_source_v = $&src1"
echo "op_stage1_triode_vgs_v = $&tri1"

ac dec 40 1e5 1e10
let gain = mag(v(outp) - v(outn))
wrdata cascade.txt gain
.endc
.end
