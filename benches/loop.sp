Ennlux loop: regulation loop gain of the current buffer by Tian probe
* ---------------------------------------------------------------------------
* loop.sp : regulation loop gain of both buffer sides
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Include
* ---------------------------------------------------------------------------
.include $ROOT/cells/ennlux_bias.spice
.include $ROOT/cells/ennlux_rcg.spice
.include $ROOT/cells/ennlux_overflow.spice
.include $ROOT/cells/ennlux_energy.spice
.include $ROOT/benches/lib/sipm.spice

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vsup    vdd     0       {vdd}
vircg   vdd     vddrcg  0
ibias   vdd     ibias   20u

* sensor, with an ammeter so that its current can be taken out of Rin
xs      cathode anode   cell    sipm
xsup    cathode 0       sipm_supply
vsense  anode   in      0
iin     0       in      dc 0 ac 0

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xbias   vdd     0       ibias   vbn     ennlux_bias
xrcg    vddrcg  0       in      dum     sigp    sign    trimp   trimn   vbn
+       gsiga   gsigb   gduma   gdumb   ennlux_rcg

* first gain stage's input
clsig   sigp    0       60f
cldum   sign    0       60f

* Tian probes: forward node b at the common-gate gate, injection into b
vpsig   gsigb   gsiga   dc 0 ac 0
ipsig   0       gsigb   dc 0 ac 0
vpdum   gdumb   gduma   dc 0 ac 0
ipdum   0       gdumb   dc 0 ac 0

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point
op
let vin_v                = v(in)
let vdum_v               = v(dum)
let drop_signal_v        = v(vdd) - v(sigp)
let drop_dummy_v         = v(vdd) - v(sign)
let rcg_offset_mv        = 1000*(v(sign) - v(sigp))
let supply_side_ma       = 500*i(vircg)
let load_vsd_signal_v     = v(vdd) - v(gsiga)
let load_vsd_dummy_v      = v(vdd) - v(gduma)
print vin_v vdum_v drop_signal_v drop_dummy_v rcg_offset_mv supply_side_ma
print load_vsd_signal_v load_vsd_dummy_v

* signal loop, voltage then current injection
alter @vpsig[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gsigb))
let vb_im = imag(v(gsigb))
let ip_re = real(i(vpsig))
let ip_im = imag(i(vpsig))
wrdata loop_signal_v.dat vb_re vb_im ip_re ip_im
alter @vpsig[acmag] = 0

alter @ipsig[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gsigb))
let vb_im = imag(v(gsigb))
let ip_re = real(i(vpsig))
let ip_im = imag(i(vpsig))
wrdata loop_signal_i.dat vb_re vb_im ip_re ip_im
alter @ipsig[acmag] = 0

* dummy loop
alter @vpdum[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gdumb))
let vb_im = imag(v(gdumb))
let ip_re = real(i(vpdum))
let ip_im = imag(i(vpdum))
wrdata loop_dummy_v.dat vb_re vb_im ip_re ip_im
alter @vpdum[acmag] = 0

alter @ipdum[acmag] = 1
ac dec 20 1k 10g
let vb_re = real(v(gdumb))
let vb_im = imag(v(gdumb))
let ip_re = real(i(vpdum))
let ip_im = imag(i(vpdum))
wrdata loop_dummy_i.dat vb_re vb_im ip_re ip_im
alter @ipdum[acmag] = 0

* input impedance of the buffer alone, sensor current taken out
alter @iin[acmag] = 1
ac dec 20 100k 10meg
let zin    = v(in)/(1 + i(vsense))
let zin_re = real(zin)
let zin_im = imag(zin)
wrdata loop_input.dat zin_re zin_im
.endc

.end
