* ---------------------------------------------------------------------------
* ennlux_channel.spice : channel top level, analog blocks and clocking
* ---------------------------------------------------------------------------
* The search logic sits outside this level. Its clock is clk_logic, its
* input is comp, and it drives comp_en, done and the code bits d0 to d5,
* which enter through kit cells only (the DAC's inverters and the clock gate).

.subckt ennlux_channel vdd vss in vctrl ibias clk clk_logic comp_en
+ d0 d1 d2 d3 d4 d5 done outp outn comp compb

xbias   vdd vss ibias vbn ennlux_bias
xrcg    vdd vss in sigp sign vbn gsig gsig gdum gdum ennlux_rcg
xcore   vdd vss sigp sign vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    vdd vss casp casn outp outn vbn ennlux_follower

* clocking
xclkbuf clk       vss vss vdd vdd clk_logic sky130_fd_sc_hd__clkbuf_4
xclkg   clk_logic comp_en vss vss vdd vdd clk_cmp sky130_fd_sc_hd__dlclkp_1
xcmp    vdd vss clk_cmp outp outn comp compb ennlux_strongarm

* wire
cwsp    sigp      vss 15f
cwsn    sign      vss 15f
cwcp    casp      vss 10f
cwcn    casn      vss 10f
cwclk   clk_cmp   vss 10f
.ends ennlux_channel
