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

* Every device is written as the fingers drawn in the core's layout, because
* the models bin on finger width and a single wide device simulates about
* 0.6 dB more gain a stage than its drawn fingers.

* input pair, w=32 each for 1.5 mV offset sigma
xm1_0   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_1   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_2   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_3   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_4   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_5   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_6   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm1_7   outn  inp   srcp  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_0   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_1   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_2   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_3   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_4   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_5   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_6   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2_7   outp  inn   srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16 as=1.16 pd=8.58  ps=8.58

* degeneration, w=20 triode fully on at ff_hot
xmdeg_0 srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmdeg_1 srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmdeg_2 srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmdeg_3 srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmdeg_4 srcp  vctrl srcn  vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrpar   srcp  srcn  vss       sky130_fd_pr__res_high_po_0p69 l=2.6

* split tails, 0.3 mA each from w=60
xmtp_0  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_1  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_2  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_3  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_4  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_5  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_6  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_7  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_8  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_9  srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_10 srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp_11 srcp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_0  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_1  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_2  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_3  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_4  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_5  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_6  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_7  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_8  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_9  srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_10 srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtn_11 srcn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=5  l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ennlux_stage
