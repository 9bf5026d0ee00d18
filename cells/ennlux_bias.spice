* ---------------------------------------------------------------------------
* ennlux_bias.spice : reference for tails, sinks and the DAC
* ---------------------------------------------------------------------------
* Every NMOS mirror in the channel is built from units of W = 4 um, L = 1 um
* per 20 uA against vbn.

.subckt ennlux_bias vdd vss ibias vbn

* reference diode, 20 uA from the pin
xmref   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* vbn filter, about 40 ns against diode noise
xrfn    ibias vbn   vss       sky130_fd_pr__res_high_po_0p35 l=20
xcfn    vbn   vss             sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ennlux_bias
