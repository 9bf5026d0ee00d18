ennlux core: bandwidth of the drawn core alone
* ---------------------------------------------------------------------------
* core.sp : bandwidth of the drawn core into the followers
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* include: bias and followers are fixtures here, as schematics
* ---------------------------------------------------------------------------
.include $ROOT/cells/ennlux_bias.spice
.include $ROOT/cells/ennlux_follower.spice

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
ibias   avdd     ibias   20u
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k

* code 32, search ended
vhi     hi      0       {vdd}
rd0     0       d0      1k
rd1     0       d1      1k
rd2     0       d2      1k
rd3     0       d3      1k
rd4     0       d4      1k
rd5     hi      d5      1k
rdone   hi      done    1k

* ---------------------------------------------------------------------------
* inputs: the buffer's load resistor at its working drop, AC in series
* ---------------------------------------------------------------------------
vcm     cm      0       {vdd - 0.27}
vinp    cm      srcp_i  dc 0 ac 0.5
vinn    cm      srcn_i  dc 0 ac -0.5
xrsp    srcp_i  sigp    0       sky130_fd_pr__res_high_po_5p73 l=24
xrsn    srcn_i  sign    0       sky130_fd_pr__res_high_po_5p73 l=24

* ---------------------------------------------------------------------------
* core between the bias and the followers
* ---------------------------------------------------------------------------
xbias   avdd 0 ibias vbn ennlux_bias
xcore   avdd 0 dvdd 0 sigp sign trimp trimn vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    avdd 0 casp casn outp outn vbn ennlux_follower
clp     outp    0       0.5p
cln     outn    0       0.5p

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 1e5 1e10
let gain = mag(v(outp) - v(outn))
wrdata cascade.txt gain
.endc
.end
