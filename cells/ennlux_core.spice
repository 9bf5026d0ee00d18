* ---------------------------------------------------------------------------
* ennlux_core.spice : three-stage cascade with the trim DAC
* ---------------------------------------------------------------------------
.subckt ennlux_core vdd vss sigp sign vctrl vbn d0 d1 d2 d3 d4 d5 done outp outn

xstage1 vdd vss sigp  sign  s1p   s1n   vctrl vbn ennlux_stage
xstage2 vdd vss s1p   s1n   s2p   s2n   vctrl vbn ennlux_stage
xstage3 vdd vss s2p   s2n   outp  outn  vctrl vbn ennlux_stage

* trim into the first stage's loads
xdac    vdd vss d0 d1 d2 d3 d4 d5 done s1p s1n vbn ennlux_dac
.ends ennlux_core
