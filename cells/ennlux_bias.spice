* ---------------------------------------------------------------------------
* ennlux_bias.spice : reference mirrors for tails, sinks and DAC
* ---------------------------------------------------------------------------
* Every NMOS mirror in the channel is built from units of W = 4 um, L = 1 um
* per 20 uA against vbn, and every PMOS mirror from units of W = 16 um,
* L = 1 um per 20 uA against vbp.

.subckt ennlux_bias vdd vss ibias vbn vbp

* reference diode, 20 uA from the pin
xmref   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* vbn filter, about 40 ns against diode noise
xrfn    ibias vbn   vss       sky130_fd_pr__res_high_po_0p35 l=20
xcfn    vbn   vss             sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PMOS reference, 20 uA
xmpsrc  vbp   vbn   vss   vss sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmpref  vbp   vbp   vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcfp    vdd   vbp             sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire
cwn     vbn   vss   20f
cwp     vbp   vss   20f
.ends ennlux_bias
