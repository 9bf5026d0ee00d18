* ---------------------------------------------------------------------------
* ennlux_follower.spice : source followers into the output pads
* ---------------------------------------------------------------------------

.subckt ennlux_follower vdd vss inp inn outp outn vbn

* followers, gm 6 mS for the 0.5 pF pole
* L = 0.25 raises Vgs enough to hold the outputs under 0.9 V at ff_hot,
* where the stage outputs sit highest.
xmfp    vdd   inp   outp  vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=4 ad=13.65 as=9.3  pd=91.82 ps=61.24
xmfn    vdd   inn   outn  vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=4 ad=13.65 as=9.3  pd=91.82 ps=61.24

* sinks, 0.4 mA a side from vbn
xmsp    outp  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=80 l=1    nf=4 ad=12.4  as=18.2 pd=81.24 ps=121.82
xmsn    outn  vbn   vss   vss sky130_fd_pr__nfet_01v8 w=80 l=1    nf=4 ad=12.4  as=18.2 pd=81.24 ps=121.82

.ends ennlux_follower
