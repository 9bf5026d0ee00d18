* ---------------------------------------------------------------------------
* model_channel.spice : fitted model with the sensor, sources and loads
* ---------------------------------------------------------------------------
* The deck includes the card model_card.spice (model ennlux_fit) and adds
* its own avalanches (node cathode, node cell) and control section. The
* sources and loads are those of channel_static.spice.

.include $ROOT/benches/lib/sipm.spice
.include model_card.spice

* supplies and references
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k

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

* model
nchan   in vctrl d0 d1 d2 d3 d4 d5 done outp outn comp avdd 0 ennlux_fit
clp     outp    0       0.5p
cln     outn    0       0.5p
ccomp   comp    0       5f
