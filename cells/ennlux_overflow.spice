* ---------------------------------------------------------------------------
* ennlux_overflow.spice : overflow sink and common-gate slices
* ---------------------------------------------------------------------------
* The sink turns on as the common gate runs out of current, seen as gsig
* falling below gdum. gsen is the threshold amplifier's gsig input, a port of
* its own so that a loop bench can open the overflow loop there; every
* parent ties it to gsig.
*
* Energy current is split in units. The common gate (240 um in ennlux_rcg)
* is 30 units of 8 um and each slice one more, so a slice carries 1/31 of
* its side's common-gate current. The slice draws that current through the
* anode, so the sink's slice must also be 1/31 of the sink alone: 1 unit of
* 40 um against 31. With I the input current and Ib the bias sink, sln - slp
* then carries I/31 below the hand-over and above it.

.subckt ennlux_overflow vdd vss in dum gsig gsen gdum vbn hq_en slp sln

* ---------------------------------------------------------------------------
* hq_en buffer
* ---------------------------------------------------------------------------
* minimum inverters, the pfet twice the nfet; they drive only the steering
* gates, and hq_en moves only after the search
xmi1p   hqb    hq_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi1n   hqb    hq_en  vss    vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15        ad=0.29    as=0.29    pd=2.58    ps=2.58
xmi2p   hqe    hqb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi2n   hqe    hqb    vss    vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15        ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---------------------------------------------------------------------------
* Common-gate slices
* ---------------------------------------------------------------------------
* one unit of the common gate, same gate and source; narrower fingers carry
* 10 to 14 % less per um than the 240 um device in the models
xmcs    cgs    gsig   in     vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=2           ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcd    cgd    gdum   dum    vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=2           ad=2.32    as=2.32    pd=16.58   ps=16.58

* Steering cascodes hold the slice drains within 0.1 to 0.16 V of sigp.
* hq_en low sends the current to vdd, so the common gates' currents and the
* trimmed offset do not move with it.
xmcse   slp    hqe    cgs    vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcsd   vdd    hqb    cgs    vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcde   sln    hqe    cgd    vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58
xmcdd   vdd    hqb    cgd    vss  sky130_fd_pr__nfet_01v8_lvt w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58

* ---------------------------------------------------------------------------
* Sink and its slice
* ---------------------------------------------------------------------------
* 31 units of 40 um as a stack, so that the slice's bottom drain sits at the
* sink's at any current; kx near 0.15 V at 15 mA. The bottom device is two
* lines of 620 um that share the 31 drawn fingers, 16 and 15, because the
* models bin one line only up to 1010 um. The cascode sets no ratio, so its
* fingers are 62 um, 10 a line; against 40 um ones they moved the copy
* ratio by less than 0.1 % in a tt sweep of the sink from 0.06 to 41 mA.
xmkb1   kx     ov     vss    vss  sky130_fd_pr__nfet_01v8     w=620    l=0.15 nf=16  ad=89.9    as=89.9    pd=637     ps=637
xmkb2   kx     ov     vss    vss  sky130_fd_pr__nfet_01v8     w=620    l=0.15 nf=15  ad=89.9    as=89.9    pd=636     ps=636
xmkc1   in     vcas   kx     vss  sky130_fd_pr__nfet_01v8     w=620    l=0.3  nf=10  ad=89.9    as=89.9    pd=631     ps=631
xmkc2   in     vcas   kx     vss  sky130_fd_pr__nfet_01v8     w=620    l=0.3  nf=10  ad=89.9    as=89.9    pd=631     ps=631

xmlb    lx     ov     vss    vss  sky130_fd_pr__nfet_01v8     w=40     l=0.15        ad=11.6    as=11.6    pd=80.58   ps=80.58
xmlc    ly     vcas   lx     vss  sky130_fd_pr__nfet_01v8     w=40     l=0.3         ad=11.6    as=11.6    pd=80.58   ps=80.58
xmle    sln    hqe    ly     vss  sky130_fd_pr__nfet_01v8     w=40     l=0.15        ad=11.6    as=11.6    pd=80.58   ps=80.58
xmld    vdd    hqb    ly     vss  sky130_fd_pr__nfet_01v8     w=40     l=0.15        ad=11.6    as=11.6    pd=80.58   ps=80.58

* ---------------------------------------------------------------------------
* Drive diode
* ---------------------------------------------------------------------------
* 60 um of the stack, so the sink carries about 20 times the drive
xmdb    dx     ov     vss    vss  sky130_fd_pr__nfet_01v8     w=60     l=0.15 nf=2   ad=8.7     as=8.7     pd=63      ps=63
xmdc    ov     vcas   dx     vss  sky130_fd_pr__nfet_01v8     w=60     l=0.3  nf=2   ad=8.7     as=8.7     pd=63      ps=63

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* 20 uA into a diode at the cascode's density at 15 mA, over 6 kohm
xmvn    vp     vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=4      l=1           ad=1.16    as=1.16    pd=8.58    ps=8.58
xmvp    vp     vp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4      l=1           ad=1.16    as=1.16    pd=8.58    ps=8.58
xmvq    vcas   vp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=4      l=1           ad=1.16    as=1.16    pd=8.58    ps=8.58
xmvd    vcas   vcas   vr     vss  sky130_fd_pr__nfet_01v8     w=1.65   l=0.3         ad=0.48    as=0.48    pd=3.88    ps=3.88
xrv     vr     vss           vss  sky130_fd_pr__res_high_po_1p41 l=26

* ---------------------------------------------------------------------------
* Threshold amplifier
* ---------------------------------------------------------------------------
* Split tails of 100 uA with 9.6 kohm between them. Both sides' currents are
* mirrored five times into ov, one sourcing and one sinking, so they cancel
* at rest at every corner. xmth's 300 uA then holds ov near 0.15 V until
* gsig has fallen below gdum by its share, and the sink leaks 0.21 uA at
* most at ff, 85 C (hq_rest, 12 samples). A lower threshold settles the
* output faster after a 100-photoelectron event, but at 250 uA the sink
* leaked 0.31 uA at rest in one ff_hot sample and at 200 uA it stayed on
* into an SPE 500 ns after a 3000-photoelectron event.
xmt1    s1     vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=20     l=1           ad=5.8     as=5.8     pd=40.58   ps=40.58
xmt2    s2     vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=20     l=1           ad=5.8     as=5.8     pd=40.58   ps=40.58
xm1     a1     gdum   s1     vss  sky130_fd_pr__nfet_01v8     w=20     l=0.5         ad=5.8     as=5.8     pd=40.58   ps=40.58
xm2     a2     gsen   s2     vss  sky130_fd_pr__nfet_01v8     w=20     l=0.5         ad=5.8     as=5.8     pd=40.58   ps=40.58
xrs     s1     s2            vss  sky130_fd_pr__res_high_po_1p41 l=40
xm3     a1     a1     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58
xm4     ov     a1     vdd    vdd  sky130_fd_pr__pfet_01v8     w=40     l=0.5         ad=11.6    as=11.6    pd=80.58   ps=80.58
xm5     a2     a2     vdd    vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5         ad=2.32    as=2.32    pd=16.58   ps=16.58
xm6     nb     a2     vdd    vdd  sky130_fd_pr__pfet_01v8     w=40     l=0.5         ad=11.6    as=11.6    pd=80.58   ps=80.58
xm7     nb     nb     vss    vss  sky130_fd_pr__nfet_01v8     w=15     l=0.5         ad=4.35    as=4.35    pd=30.58   ps=30.58
xm8     ov     nb     vss    vss  sky130_fd_pr__nfet_01v8     w=15     l=0.5         ad=4.35    as=4.35    pd=30.58   ps=30.58
xmth    ov     vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=60     l=1           ad=17.4    as=17.4    pd=120.58  ps=120.58

* ---------------------------------------------------------------------------
* Fast path
* ---------------------------------------------------------------------------
* The anode, coupled through 2 pF above about 1 MHz, steers the tail's
* current between ov and the sinking mirror, so its share cancels at rest as
* the threshold amplifier's does. It acts on the event's edge, before gsig
* has fallen. The tail is mirrored for 400 uA but sits in triode at rest,
* with ft within 0.1 V of vdd, and carries about 120 uA at tt.
xmft    ft     vp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=80     l=1           ad=23.2    as=23.2    pd=160.58  ps=160.58
xmfa    nb     fa     ft     vdd  sky130_fd_pr__pfet_01v8     w=100    l=0.3         ad=29      as=29      pd=200.58  ps=200.58
xmfb    ov     fb     ft     vdd  sky130_fd_pr__pfet_01v8     w=100    l=0.3         ad=29      as=29      pd=200.58  ps=200.58
* xmfs, half of xmvp, gives 10 uA to the diode xmfr, which sets fb, and fa
* through xrfb, near 0.76 V at tt. Both stay small because the level needs
* no precision and the pair's gates draw no current.
xmfr    fb     fb     vss    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5         ad=0.58    as=0.58    pd=4.58    ps=4.58
xmfs    fb     vp     vdd    vdd  sky130_fd_pr__pfet_01v8     w=2      l=1           ad=0.58    as=0.58    pd=4.58    ps=4.58
xcff    in     fa                        sky130_fd_pr__cap_mim_m3_1  w=32 l=32
xrfb    fa     fb            vss  sky130_fd_pr__res_high_po_0p35 l=90

.ends ennlux_overflow
