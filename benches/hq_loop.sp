ennlux hq_loop: overflow loop gain at 12 mA by Tian probe
* ---------------------------------------------------------------------------
* hq_loop.sp : overflow loop gain with the sensor and the anode pin
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sipm.spice
.include $ROOT/cells/ennlux_bias.spice
.include $ROOT/cells/ennlux_rcg.spice
.include $ROOT/cells/ennlux_overflow.spice
.include $ROOT/cells/ennlux_energy.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsup    vdd     0       {vdd}
ibias   vdd     ibias   20u
vhq     hq_en   0       {vdd}

* sensor through 1 nH of pin, with 12 mA into its anode
xs      cathode anode   cell    sipm
xsup    cathode 0       sipm_supply
ievent  0       anode   dc 12m
lpin    anode   in      1n

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xbias   vdd     0       ibias   vbn     ennlux_bias
xrcg    vdd     0       in      dum     sigp    sign    trimp   trimn   vbn
+       gsig    gsig    gdum    gdum    ennlux_rcg
xov     vdd     0       in      dum     gsig    gsen    gdum    vbn     hq_en
+       slp     sln     ennlux_overflow
xen     vdd     0       vbn     hq_en   slp     sln     eoutp   eoutn   ennlux_energy

* next stages
clsig   sigp    0       60f
cldum   sign    0       60f
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p

* Tian probe: forward node b at the threshold amplifier's gsig input
vpov    gsen    gsig    dc 0 ac 0
ipov    0       gsen    dc 0 ac 0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vin_v   = v(in)
echo "op_in_v = $&vin_v"

alter @vpov[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gsen))
let vb_im = imag(v(gsen))
let ip_re = real(i(vpov))
let ip_im = imag(i(vpov))
wrdata hq_loop_v.dat vb_re vb_im ip_re ip_im
alter @vpov[acmag] = 0

alter @ipov[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gsen))
let vb_im = imag(v(gsen))
let ip_re = real(i(vpov))
let ip_im = imag(i(vpov))
wrdata hq_loop_i.dat vb_re vb_im ip_re ip_im
alter @ipov[acmag] = 0
.endc

.end
