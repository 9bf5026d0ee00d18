* ---------------------------------------------------------------------------
* ennlux_rcg.spice : regulated common-gate buffer with replica dummy side
* ---------------------------------------------------------------------------
* The regulation loop of each side is opened at a port pair (g*_a at the
* amplifier's output, g*_b at the common-gate gate) so that the loop bench
* can insert a Tian probe. Every parent must tie each pair to one net.
*
* The amplifier's input noise drives the sensor's full admittance, so the
* signal side uses both halves of its inverter as input devices. Its PMOS
* gates are coupled to the input through xcc and take their DC from pb
* through xrc, which sets a corner near 1.3 MHz.

.subckt ennlux_rcg vdd vss in sigp sign vbn gsig_a gsig_b gdum_a gdum_b

* ---------------------------------------------------------------------------
* PMOS gate bias
* ---------------------------------------------------------------------------
* 40 uA from vbn into a diode scaled 1:33 to the amplifier PMOS
xmb     pb     vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=8   l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58
xmpb    pb     pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=36  l=0.35 ad=10.44 as=10.44 pd=72.58  ps=72.58
xcpb    vdd    pb                 sky130_fd_pr__cap_mim_m3_1  w=40  l=40

* AC coupling of the signal-side PMOS, 20 pF against about 4.5 kohm.
* A longer resistor lowers the corner but lets the sensor settle slower
* than 3 us after power-up, because xcc recharges through it.
xrc     pb     pgs           vss  sky130_fd_pr__res_high_po_0p35 l=4
xcc     in     pgs                sky130_fd_pr__cap_mim_m3_1  w=100 l=100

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

* regulation amplifier, 1.3 mA, wide for gm/Id near 18
xmas    gsig_a in     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58
xmps1   gsig_a pgs    vdd    vdd  sky130_fd_pr__pfet_01v8     w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58
xmps2   gsig_a pgs    vdd    vdd  sky130_fd_pr__pfet_01v8     w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58

* Compensation, 1.8 pF, holds the loop near 75 MHz. A faster loop gains
* little pulse height and collects the amplifier noise over a wider band.
xccs    gsig_b vss                sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---------------------------------------------------------------------------
* Dummy side
* ---------------------------------------------------------------------------
xrtd    vdd    sign          vss  sky130_fd_pr__res_high_po_5p73 l=24
xm1d    sign   gdum_b dum    vss  sky130_fd_pr__nfet_01v8_lvt w=60  l=0.5  ad=17.4  as=17.4  pd=120.58 ps=120.58
xmkd1   dum    vbn    sinkd  vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmkd2   sinkd  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmad    gdum_a dum    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58

* PMOS as plain loads, on pb directly, for the same DC as the signal side
xmpd1   gdum_a pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58
xmpd2   gdum_a pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=600 l=0.35 ad=174   as=174   pd=1200.58 ps=1200.58

* The dummy input has no sensor capacitance, so its loop is compensated
* at the common-gate gate instead (20 pF, unity gain near 140 MHz).
xccd    gdum_b vss                sky130_fd_pr__cap_mim_m3_1  w=100 l=100

* dummy noise filter, 5 pF, 22 MHz
xcfd    sign   vss                sky130_fd_pr__cap_mim_m3_1  w=50  l=50

* wire
cwin    in     vss    20f
cwdum   dum    vss    5f
cwgs    gsig_b vss    5f
cwgd    gdum_b vss    5f
cwks    sinks  vss    2f
cwkd    sinkd  vss    2f
cwos    sigp   vss    5f
cwod    sign   vss    5f
cwpb    pb     vss    10f
cwpg    pgs    vss    5f
.ends ennlux_rcg
