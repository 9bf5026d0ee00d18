* ---------------------------------------------------------------------------
* ennlux_stage.spice : split-tail pair with triode degeneration
* ---------------------------------------------------------------------------
* Vctrl moves only the source degeneration, so the output common mode and the
* load pole stay put as the gain changes. The triode device is fully on at
* Vctrl = 1.8 V and off at 0.8 V, so the gain span is set by rpar.

.subckt ennlux_stage vdd vss inp inn outp outn vctrl vbn

* loads, wide res_high_po because narrow heads mismatch
xrlp    vdd   outp  vss       sky130_fd_pr__res_high_po_5p73 l=11.35
xrln    vdd   outn  vss       sky130_fd_pr__res_high_po_5p73 l=11.35

* input pair, area for 1.5 mV offset sigma
xm1     outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3  ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2     outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=32 l=0.3  ad=9.28 as=9.28 pd=64.58 ps=64.58

* degeneration, triode fully on at ff_hot
xmdeg   srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58
xrpar   srcp  srcn  vss       sky130_fd_pr__res_high_po_0p69 l=2.6

* split tails, 0.3 mA each
xmtp    srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=60 l=1    ad=17.4 as=17.4 pd=120.6 ps=120.6
xmtn    srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=60 l=1    ad=17.4 as=17.4 pd=120.6 ps=120.6

* wire
cwop    outp  vss   10f
cwon    outn  vss   10f
cwsp    srcp  vss   5f
cwsn    srcn  vss   5f
.ends ennlux_stage
