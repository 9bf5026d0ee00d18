* ---------------------------------------------------------------------------
* model_blocks.spice : channel blocks for the model's fit
* ---------------------------------------------------------------------------
* As cascade_blocks.spice, with each code bit and done on its own source
* (vd0 to vd5, vdone) and a meter (vmeter) between the sensor's anode and
* the buffer, so that the buffer's input current is read apart from the
* sensor's. itest drives the anode for the buffer's AC runs.

.include $ROOT/benches/lib/sipm.spice
.include $ROOT/cells/ennlux_core.spice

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
vclk    clk     0       0

* code, mid-scale until the deck alters it
vd0     d0_s    0       0
vd1     d1_s    0       0
vd2     d2_s    0       0
vd3     d3_s    0       0
vd4     d4_s    0       0
vd5     d5_s    0       {vdd}
vdone   done_s  0       {vdd}
rd0     d0_s    d0      1k
rd1     d1_s    d1      1k
rd2     d2_s    d2      1k
rd3     d3_s    d3      1k
rd4     d4_s    d4      1k
rd5     d5_s    d5      1k
rdone   done_s  done    1k

* sensor, metered
xsup    cathode 0       sipm_supply
xsipm   cathode anode   cell    sipm
vmeter  anode   in      0
itest   0       anode   dc 0 ac 0

* blocks
xbias   avdd 0 ibias vbn ennlux_bias
xrcg    avdd 0 in dum sigp sign trimp trimn vbn gsig gsig gdum gdum ennlux_rcg
vtestp  sigp    sigp_t  dc 0 ac 0.5
vtestn  sign    sign_t  dc 0 ac -0.5
xcore   avdd 0 dvdd 0 sigp_t sign_t trimp trimn vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    avdd 0 casp casn outp outn vbn ennlux_follower
xov     avdd 0 in dum gsig gsig gdum vbn hq_en slp sln ennlux_overflow
xen     avdd 0 vbn hq_en slp sln eoutp eoutn ennlux_energy
vhq     hq_en   0       {vdd}
xcmp    dvdd 0 0 clk outp outn comp compb ennlux_strongarm
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
cwsp    sigp    0       15f
cwsn    sign    0       15f
