Ennlux recovery: one SPE 200 ns after a 100-photoelectron event
* ---------------------------------------------------------------------------
* recovery.sp : baseline after a 100-photoelectron event
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sipm.spice
.include $ROOT/cells/ennlux_core.spice
.include $ROOT/cells/ennlux_channel.spice
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* sensor: 100 microcells fired at 100 ns, one more at 300 ns
* ---------------------------------------------------------------------------
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    group   sipm_group ngroup=100
xburst  cathode group   sipm_avalanche t0=100n q=16p
xspe    cathode cell    sipm_avalanche t0=300n

* ---------------------------------------------------------------------------
* channel
* ---------------------------------------------------------------------------
xdut    avdd 0 dvdd 0 in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
vhq     hq_s    0       {vdd}
rhq     hq_s    hq_en   1k

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn in
tran 50p 400n
let vdiff = v(outp) - v(outn)
let anode = v(in)
wrdata recovery.txt vdiff anode
.endc
.end
