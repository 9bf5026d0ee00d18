* ---------------------------------------------------------------------------
* cascade_blocks.spice : channel blocks with a test source at stage 1
* ---------------------------------------------------------------------------
* The blocks are placed one by one so that the test source (vtestp, vtestn,
* 1 V differential AC) stands in series between the buffer and stage 1.
* The sensor is in place and the code is held at mid-scale (32).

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

* code 32, search ended
vhi     hi      0       {vdd}
rd0     0       d0      1k
rd1     0       d1      1k
rd2     0       d2      1k
rd3     0       d3      1k
rd4     0       d4      1k
rd5     hi      d5      1k
rdone   hi      done    1k

* sensor
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm

* blocks
xbias   avdd 0 ibias vbn ennlux_bias
xrcg    avdd 0 in dum sigp sign trimp trimn vbn gsig gsig gdum gdum ennlux_rcg
vtestp  sigp    sigp_t  dc 0 ac 0.5
vtestn  sign    sign_t  dc 0 ac -0.5
xcore   avdd 0 dvdd 0 sigp_t sign_t trimp trimn vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    avdd 0 casp casn outp outn vbn ennlux_follower
xov     avdd 0 in dum gsig gsig gdum vbn hi slp sln ennlux_overflow
xen     avdd 0 vbn hi slp sln eoutp eoutn ennlux_energy
xcmp    dvdd 0 0 clk outp outn comp compb ennlux_strongarm
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
cwsp    sigp    0       15f
cwsn    sign    0       15f
