* ---------------------------------------------------------------------------
* trim_channel.spice : channel, sensor and noise source of the trim bench
* ---------------------------------------------------------------------------
* Every trim deck includes this first, so that a mismatch sample draws the
* same values in the noise run, the search and the drift run. Nothing placed
* before it in a deck may draw mismatch (kit cells and kit devices do).
* The deck sets noise_sigma (A).

.include $ROOT/benches/lib/sipm.spice
.include $ROOT/cells/ennlux_channel.spice

* supplies and references
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
ibias   avdd     ibias   20u
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k
vclk    clk_s   0       pulse(0 {vdd} 0.1u 100p 100p 9.9n 20n)
rclk    clk_s   clk     50

* sensor
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm

* channel and its loads
xdut    avdd 0 dvdd 0 in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
vhq     hq_s    0       {vdd}
rhq     hq_s    hq_en   1k

* bench cells
xdone   done 0 0 dvdd dvdd done_b sky130_fd_sc_hd__inv_1
xtest   search_en test_en 0 0 dvdd dvdd comp_en sky130_fd_sc_hd__or2_1

* ---------------------------------------------------------------------------
* noise at the outputs
* ---------------------------------------------------------------------------
* Transistors are silent in a transient, so the channel's noise is put back
* as a differential current into the outputs: noise_sigma times nseq, which
* is switched off at 2.05 us after the search. The search deck drives nseq
* with trim.py's seeded sequence, and the other decks leave it at zero. iref
* is the reference for the .noise run, which sizes noise_sigma, and carries
* no current in the transient.
rnseq   nseq    0       1k
vngate  ngate   0       pwl(0 1 2.05u 1 2.06u 0)
rngate  ngate   0       1k
bnoise  outn    outp    i = {noise_sigma} * v(nseq) * v(ngate)
iref    outn    outp    dc 0 ac 1
