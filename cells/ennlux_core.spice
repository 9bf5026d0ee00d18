* ---------------------------------------------------------------------------
* ennlux_core.spice : three-stage cascade with the trim DAC
* ---------------------------------------------------------------------------
* The DAC steers its current into taps of the buffer's loads (trimp and
* trimn, in ennlux_rcg), ahead of the first stage, so that its correction
* passes through the same stages' gain as the offsets it cancels. Its drivers
* run on dvdd/dvss; everything else on avdd/avss.

.subckt ennlux_core avdd avss dvdd dvss sigp sign trimp trimn vctrl vbn
+ d0 d1 d2 d3 d4 d5 done outp outn

xstage1 avdd avss sigp  sign  s1p   s1n   vctrl vbn ennlux_stage
xstage2 avdd avss s1p   s1n   s2p   s2n   vctrl vbn ennlux_stage
xstage3 avdd avss s2p   s2n   outp  outn  vctrl vbn ennlux_stage

* trim into the taps of the buffer's loads
xdac    avdd avss dvdd dvss d0 d1 d2 d3 d4 d5 done trimp trimn vbn ennlux_dac
.ends ennlux_core
