* ---------------------------------------------------------------------------
* ennlux_strongarm.spice : PMOS-input StrongARM comparator with NOR latch
* ---------------------------------------------------------------------------

.subckt ennlux_strongarm vdd vss sub clk inp inn q qb

* sub is the p-substrate. Every NMOS body, both resistors' bodies and the
* kit cells' VNB are on sub, so substrate currents return through the
* substrate's pin and not through vss.

* input filter, 15 ns with the pair's gates
* It holds the channel's noise at the decision to about 0.3 LSB rms and keeps
* the kickback off the outputs. The logic waits four time constants after
* each trial code before the first firing. The capacitor is large against
* the pair's gate-drain overlap, so the kick that each decision leaves on
* the filter is small by the next firing 60 ns later.
xrfp    inp   filtp sub       sky130_fd_pr__res_high_po_0p69 l=10
xrfn    inn   filtn sub       sky130_fd_pr__res_high_po_0p69 l=10
xcfp    filtp vss             sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xcfn    filtn vss             sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* clock inversion, inv_2 for the tail's gate and four resets
* The tail and the reset switches run from clkb, so the comparator fires
* on the rising edge of clk and rests in reset while clk is held low.
xinv    clk   vss   sub   vdd   vdd   clkb  sky130_fd_sc_hd__inv_2

* tail switch, wide and short to drop little of the pair's headroom
xmtail  tail  clkb  vdd   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.48 as=4.8  pd=16.62 ps=33.2

* input pair, 40 um2 each for 1 mV offset sigma, LVT for headroom at ss and
* -20 C, where the outputs sit at 0.77 V with a 1.89 V supply
xmip    dp    filtp tail  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=4 ad=6.2  as=12   pd=41.24 ps=82.4
xmin    dn    filtn tail  vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1    nf=4 ad=6.2  as=12   pd=41.24 ps=82.4

* cross-coupled PMOS, short for speed at ss_cold
xmpp    outp  outn  dp    vdd sky130_fd_pr__pfet_01v8 w=6  l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmpn    outn  outp  dn    vdd sky130_fd_pr__pfet_01v8 w=6  l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58

* cross-coupled NMOS, half the pfets' width at the same length
xmnp    outp  outn  vss   sub sky130_fd_pr__nfet_01v8 w=3  l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58
xmnn    outn  outp  vss   sub sky130_fd_pr__nfet_01v8 w=3  l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58

* reset to vss, minimum size for the small nodes they discharge
xmrdp   dp    clkb  vss   sub sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrdn   dn    clkb  vss   sub sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmrop   outp  clkb  vss   sub sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmron   outn  clkb  vss   sub sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* NOR SR latch, smallest NORs, each loading its node with one input
* Both regeneration nodes are low in reset, which is the hold state of a
* NOR latch. With inp above inn, outn rises and drives q high.
xnorq   outp  qb    vss   sub   vdd   vdd   q     sky130_fd_sc_hd__nor2_1
xnorqb  outn  q     vss   sub   vdd   vdd   qb    sky130_fd_sc_hd__nor2_1

.ends ennlux_strongarm
