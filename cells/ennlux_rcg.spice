* ---------------------------------------------------------------------------
* ennlux_rcg.spice : regulated common-gate buffer with replica dummy side
* ---------------------------------------------------------------------------
* The regulation loop of each side is opened at a port pair (g*_a at the
* amplifier's output, g*_b at the common-gate gate) so that the loop bench
* can insert a Tian probe. Every parent must tie each pair to one net.
*
* Both amplifiers load on the same PMOS gate bias pb, which is held to vdd
* by xcpb, so the supply reaches both sides alike and no node stores a
* large event. The supply gain left is set by the signal-side PMOS output
* conductance and drain junctions, which move the anode against the
* sensor's 307 pF.
*
* Each load is split at a tap (trimp, trimn) for the trim DAC, 0.18 of the
* way down from vdd. The DAC's current then moves the stage input as an
* offset ahead of the first stage does, so both see the same gain at every
* temperature. Into the first stage's own loads it missed that stage's gm,
* and a code found at -20 C drifted by about 12 % of the untrimmed offset at
* 85 C. The tap's 295 ohm gives an LSB of about 5 mV at the outputs at tt.

.subckt ennlux_rcg vdd vss in dum sigp sign trimp trimn vbn gsig_a gsig_b gdum_a gdum_b

* ---------------------------------------------------------------------------
* PMOS gate bias
* ---------------------------------------------------------------------------
* 80 uA into a diode of the loads' length
xmb     pbd    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=16  l=1    ad=4.64  as=4.64  pd=32.58  ps=32.58
xmpb    pbd    pbd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=40  l=1    ad=11.6  as=11.6  pd=80.58  ps=80.58

* pb filter, 6 kohm and 20 pF to vdd, against the diode's noise. A larger
* resistor lets the sensor settle slower after power-up, because the 80 uA
* must first pull pb and the load gates down from vdd.
xrpb    pbd    pb            vss  sky130_fd_pr__res_high_po_0p35 l=5
xcpb    vdd    pb                 sky130_fd_pr__cap_mim_m3_1  w=100 l=100

* ---------------------------------------------------------------------------
* Signal side
* ---------------------------------------------------------------------------
* load, 1.43 kohm, wide for matching, split at the trim tap; the two parts
* add to the whole load's length less one head's worth
xrtsa   vdd    trimp         vss  sky130_fd_pr__res_high_po_5p73 l=3.3
xrtsb   trimp  sigp          vss  sky130_fd_pr__res_high_po_5p73 l=19.4

* common gate, LVT and wide for a low Vgs, long for low output conductance
xm1s    sigp   gsig_b in     vss  sky130_fd_pr__nfet_01v8_lvt w=240 l=2    nf=4  ad=34.8  as=52.2  pd=241.16 ps=361.74

* sink, 0.19 mA, stacked for area
xmks1   in     vbn    sinks  vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmks2   sinks  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58

* regulation amplifier, 2.6 mA for noise, sized to hold the anode at 0.51 to 0.61 V
xmas1   gsig_a in     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=725 l=0.75 nf=8  ad=105.1 as=131.4 pd=727.32 ps=909.15
xmas2   gsig_a in     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=725 l=0.75 nf=8  ad=105.1 as=131.4 pd=727.32 ps=909.15

* PMOS loads, 0.22 V overdrive for low gm, drains shared by finger pairs to cut the junction
xmps1   gsig_a pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=625 l=1    nf=7  ad=103.6 as=103.6 pd=716.6  ps=716.6
xmps2   gsig_a pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=625 l=1    nf=7  ad=103.6 as=103.6 pd=716.6  ps=716.6

* Compensation, 1.8 pF beside the common gate's own 4 pF of gate, holds the
* loop near 50 MHz. A faster loop collects the amplifier noise over a wider
* band for little more pulse height.
xccs    gsig_b vss                sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---------------------------------------------------------------------------
* Dummy side
* ---------------------------------------------------------------------------
* load, common gate and sink exactly as on the signal side
xrtda   vdd    trimn         vss  sky130_fd_pr__res_high_po_5p73 l=3.3
xrtdb   trimn  sign          vss  sky130_fd_pr__res_high_po_5p73 l=19.4
xm1d    sign   gdum_b dum    vss  sky130_fd_pr__nfet_01v8_lvt w=240 l=2    nf=4  ad=34.8  as=52.2  pd=241.16 ps=361.74
xmkd1   dum    vbn    sinkd  vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58
xmkd2   sinkd  vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=80  l=1    ad=23.2  as=23.2  pd=160.58 ps=160.58

* The dummy input has no sensor, so its amplifier only has to hold dum at
* the anode's level. Half of the signal side's amplifier at the same
* current density gives the same level for half the power.
xmad    gdum_a dum    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=725 l=0.75 nf=8  ad=105.1 as=131.4 pd=727.32 ps=909.15
xmpd1   gdum_a pb     vdd    vdd  sky130_fd_pr__pfet_01v8     w=625 l=1    nf=7  ad=103.6 as=103.6 pd=716.6  ps=716.6

* The dummy loop is compensated at the common-gate gate (26 pF, unity gain
* near 80 MHz), because its input has no sensor capacitance.
xccd    gdum_b vss                sky130_fd_pr__cap_mim_m3_1  w=115 l=115

.ends ennlux_rcg
