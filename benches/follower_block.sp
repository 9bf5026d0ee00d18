ennlux follower: pole of the drawn followers into 0.5 pF
* ---------------------------------------------------------------------------
* follower_block.sp : -3 dB frequency from the stage's load into the pads
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* include: the bias is a fixture here, as its schematic
* ---------------------------------------------------------------------------
.include $ROOT/cells/ennlux_bias.spice

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
vsup    vdd_s   0       {vdd}
rsup    vdd_s   vdd     0.5
cdec    vdd     0       1n
ibias   vdd     ibias   20u
xbias   vdd 0 ibias vbn ennlux_bias

* ---------------------------------------------------------------------------
* inputs: the last stage's load resistors and its 0.3 mA a side, AC in series
* ---------------------------------------------------------------------------
vinp    vdd     lp      dc 0 ac 0.5
vinn    vdd     ln      dc 0 ac -0.5
xrlp    lp      inp     0       sky130_fd_pr__res_high_po_5p73 l=11.35
xrln    ln      inn     0       sky130_fd_pr__res_high_po_5p73 l=11.35
itp     inp     0       0.3m
itn     inn     0       0.3m

* ---------------------------------------------------------------------------
* followers into the pads
* ---------------------------------------------------------------------------
xdut    vdd 0 inp inn outp outn vbn ennlux_follower
clp     outp    0       0.5p
cln     outn    0       0.5p

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let source_ohm = (v(vdd) - v(inp)) / 0.3m
let out_v = v(outp)
echo "source_ohm = $&source_ohm"
echo "out_v = $&out_v"
ac dec 40 1e5 1e11
let gain = mag(v(outp) - v(outn))
let low = gain[0]
let edge = low / sqrt(2)
let follower_gain = low
echo "follower_gain = $&follower_gain"
let f3db = -1
meas ac f3db when gain = $&edge fall=1
if f3db gt 0
  let follower_pole_mhz = f3db / 1e6
  echo "follower_pole_mhz = $&follower_pole_mhz"
else
  echo "the gain did not fall 3 dB below 100 GHz"
end
.endc
.end
