* ---------------------------------------------------------------------------
* ennlux_follower.spice : source followers into the output pads
* ---------------------------------------------------------------------------

.subckt ennlux_follower vdd vss inp inn outp outn vbn

* followers, gm 6 mS for the 0.5 pF pole
* L = 0.25 raises Vgs enough to hold the outputs under 0.9 V at ff_hot,
* where the stage outputs sit highest.
xmfp    vdd   inp   outp  vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmfn    vdd   inn   outn  vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 ad=17.4 as=17.4 pd=120.58 ps=120.58

* sinks, 0.4 mA a side from vbn
xmsp    outp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=80 l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58
xmsn    outn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=80 l=1    ad=23.2 as=23.2 pd=160.58 ps=160.58

* wire
cwip    inp   vss   5f
cwin    inn   vss   5f
cwop    outp  vss   10f
cwon    outn  vss   10f
.ends ennlux_follower
