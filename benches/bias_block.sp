ennlux bias: unit mirror current of the drawn bias against ibias
* ---------------------------------------------------------------------------
* bias_block.sp : one W = 4, L = 1 unit on vbn, read at two drain levels
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
vsup    vdd_s   0       {vdd}
rsup    vdd_s   vdd     0.5
cdec    vdd     0       1n
ibias   vdd     ibias   20u

* ---------------------------------------------------------------------------
* bias and one unit of a tail as its load
* ---------------------------------------------------------------------------
xdut    vdd 0 ibias vbn ennlux_bias
xmu     drain   vbn     0       0       sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdrain  drain   0       dc 0.45

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* The tails' drains sit near 0.45 V at ss_cold and 0.8 V at ff_hot; both
* ends are read at every corner and the larger error is the figure.
.control
set num_threads=1
dc vdrain 0.45 0.8 0.35
let ratio = -i(vdrain) / 20u
let ratio_low = ratio[0]
let ratio_high = ratio[1]
let vbn_v = v(vbn)[0]
echo "vbn_v = $&vbn_v"
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
let bias_mirror_error_pct = vecmax(100 * abs(ratio - 1))
echo "bias_mirror_error_pct = $&bias_mirror_error_pct"
.endc
.end
