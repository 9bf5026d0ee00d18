* ---------------------------------------------------------------------------
* channel_static.spice : channel with a loaded code and no logic
* ---------------------------------------------------------------------------
* The bench adds the sensor's avalanches (node cathode, node cell, and node
* group for a group of ngroup cells) and its own control section. The code
* is held at mid-scale (32) through 1 kohm, and hq_en is high unless the
* bench sets hqen to 0.

.include $ROOT/benches/lib/sipm.spice
.include $ROOT/cells/ennlux_core.spice
.include $ROOT/cells/ennlux_channel.spice

* supplies and references
.param hqen = 1
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
ibias   avdd     ibias   20u
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k

* clock and comparator held off
vclk    clk_s   0       0
rclk    clk_s   clk     50
vcen    cen_s   0       0
rcen    cen_s   comp_en 1k
rload   0       load    1k

* code 32, search ended
vhi     hi      0       {vdd}
rd0     0       d0      1k
rd1     0       d1      1k
rd2     0       d2      1k
rd3     0       d3      1k
rd4     0       d4      1k
rd5     hi      d5      1k
rdone   hi      done    1k

* sensor; a group of one unfired cell is the passive sensor
.param ngroup = 1
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    group   sipm_group ngroup={ngroup}

xdut    avdd 0 dvdd 0 in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
vhq     hq_s    0       {hqen*vdd}
rhq     hq_s    hq_en   1k
