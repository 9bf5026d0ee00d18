* ---------------------------------------------------------------------------
* ennlux_channel.spice : channel top level, analog blocks and clocking
* ---------------------------------------------------------------------------
* The search logic sits outside this level. Its clock is clk_logic, its
* input is comp, and it drives comp_en, done and the code bits d0 to d5,
* which enter through kit cells only (the DAC's inverters and the clock gates).
*
* Two supplies: avdd/avss for the buffer, the stages, the DAC's sources, the
* followers and the bias; dvdd/dvss for the clock cells, the comparator and
* the DAC's drivers. The sensor's bias decoupling returns to avss, the
* ground that the anode is held against. The p-substrate is avss, so every
* kit cell's VNB is avss, and only avss taps the substrate in the drawn core.
*
* The clock is gated at its pin: once done is high and load is low, the gate
* closes on the next low clock phase and nothing on the chip toggles after
* the search. Raising load opens it again so that the logic can take a
* code, and rst_n clears done, which opens it for a new search.

.subckt ennlux_channel avdd avss dvdd dvss in vctrl ibias clk load clk_logic comp_en
+ d0 d1 d2 d3 d4 d5 done outp outn comp compb

xbias   avdd avss ibias vbn ennlux_bias
xrcg    avdd avss in sigp sign trimp trimn vbn gsig gsig gdum gdum ennlux_rcg
xcore   avdd avss dvdd dvss sigp sign trimp trimn vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    avdd avss casp casn outp outn vbn ennlux_follower

* clocking: pin gate (enable = load or not done), buffer, comparator gate
xclken  load      done    dvss avss dvdd dvdd clk_en    sky130_fd_sc_hd__nand2b_1
xclkpin clk       clk_en  dvss avss dvdd dvdd clk_gated sky130_fd_sc_hd__dlclkp_1
xclkbuf clk_gated         dvss avss dvdd dvdd clk_logic sky130_fd_sc_hd__clkbuf_4
xclkcmp clk_logic comp_en dvss avss dvdd dvdd clk_cmp   sky130_fd_sc_hd__dlclkp_1
xcmp    dvdd dvss clk_cmp outp outn comp compb ennlux_strongarm

* wire
cwsp    sigp      avss 15f
cwsn    sign      avss 15f
cwtp    trimp     avss 10f
cwtn    trimn     avss 10f
cwcp    casp      avss 10f
cwcn    casn      avss 10f
cwclk   clk_cmp   dvss 10f
.ends ennlux_channel
