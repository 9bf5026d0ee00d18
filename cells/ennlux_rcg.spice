* ---------------------------------------------------------------------------
* ennlux_rcg.spice : regulated common-gate buffer with replica dummy side
* ---------------------------------------------------------------------------
* The regulation loop of each side is opened at a port pair (g*_a at the
* amplifier's output, g*_b at the common-gate gate) so that the loop bench
* can insert a Tian probe. Every parent must tie each pair to one net.

.subckt ennlux_rcg vdd vss in sigp sign vbn vbp gsig_a gsig_b gdum_a gdum_b

* ---------------------------------------------------------------------------
* Signal side
* ---------------------------------------------------------------------------
* load, 1.43 kohm, wide for matching
xrts    vdd    sigp          vss  sky130_fd_pr__res_high_po_5p73 l=24

* common gate, LVT so that the gate leaves the load headroom
xm1s    sigp   gsig_b in     vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58

* sink, 0.19 mA, stacked for area
xmks1   in     vbn    sinks  vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmks2   sinks  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58

* regulation amplifier, 0.31 mA at gm 4 mS
xmas    gsig_a in     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.35 ad=17.4  as=17.4  pd=120.58 ps=120.58
xmps1   gsig_a vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=132 l=1    ad=38.28 as=38.28 pd=264.58 ps=264.58
xmps2   gsig_a vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=132 l=1    ad=38.28 as=38.28 pd=264.58 ps=264.58

* ---------------------------------------------------------------------------
* Dummy side
* ---------------------------------------------------------------------------
xrtd    vdd    sign          vss  sky130_fd_pr__res_high_po_5p73 l=24
xm1d    sign   gdum_b dum    vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58
xmkd1   dum    vbn    sinkd  vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmkd2   sinkd  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmad    gdum_a dum    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.35 ad=17.4  as=17.4  pd=120.58 ps=120.58
xmpd1   gdum_a vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=132 l=1    ad=38.28 as=38.28 pd=264.58 ps=264.58
xmpd2   gdum_a vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=132 l=1    ad=38.28 as=38.28 pd=264.58 ps=264.58

* The dummy input has no sensor capacitance, so its loop is compensated
* at the common-gate gate instead (3.2 pF, dominant pole near 1.5 MHz).
xccd    gdum_b vss                sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* dummy noise filter, 5 pF, 22 MHz
xcfd    sign   vss                sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire
cwin    in     vss    20f
cwdum   dum    vss    5f
cwgs    gsig_b vss    5f
cwgd    gdum_b vss    5f
cwks    sinks  vss    2f
cwkd    sinkd  vss    2f
cwos    sigp   vss    5f
cwod    sign   vss    5f
.ends ennlux_rcg
