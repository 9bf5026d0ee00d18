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
* The clock is gated at its pin: once done is high, the gate closes on the
* next low clock phase and no clock edge reaches the chip after the search.
* Raising load opens it for exactly the edge on which the logic takes the
* code, and load must fall before it can load another. comp_en also opens
* it, and rst_n clears done, which opens it for a new search.
*
* The second range (overflow sink and energy path) takes the anode and both
* buffer sides' amplifier outputs. hq_en only steers its slices and powers
* its followers; the sink works in both states.

.subckt ennlux_channel avdd avss dvdd dvss in vctrl ibias clk load clk_logic comp_en
+ d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn

xbias   avdd avss ibias vbn ennlux_bias
xrcg    avdd avss in dum sigp sign trimp trimn vbn gsig gsig gdum gdum ennlux_rcg
xcore   avdd avss dvdd dvss sigp sign trimp trimn vctrl vbn d0 d1 d2 d3 d4 d5 done casp casn ennlux_core
xfol    avdd avss casp casn outp outn vbn ennlux_follower

* second range
xov     avdd avss in dum gsig gsig gdum vbn hq_en slp sln ennlux_overflow
xen     avdd avss vbn hq_en slp sln eoutp eoutn ennlux_energy

* clocking: pin gate (enable = request or not done), buffer, comparator gate
xclken  clk_req   done    dvss avss dvdd dvdd clk_en    sky130_fd_sc_hd__nand2b_1
xclkpin clk       clk_en  dvss avss dvdd dvdd clk_gated sky130_fd_sc_hd__dlclkp_1
xclkbuf clk_gated         dvss avss dvdd dvdd clk_logic sky130_fd_sc_hd__clkbuf_4
xclkcmp clk_logic comp_en dvss avss dvdd dvdd clk_cmp   sky130_fd_sc_hd__dlclkp_1
xcmp    dvdd dvss avss clk_cmp outp outn comp compb ennlux_strongarm

* clock request: comp_en, or load until an edge has taken the code
* An edge counts as taken only if load was already high as it rose, which is
* when the logic samples load, so a load that rises during a high phase waits
* for the next edge. These cells follow the comparator so that its mismatch
* draws stay as they were.
xtkpls  clk_logic load    dvss avss dvdd dvdd taken_pulse sky130_fd_sc_hd__dlclkp_1
xldinv  load              dvss avss dvdd dvdd load_n      sky130_fd_sc_hd__inv_1
xtkset  taken_pulse taken_n dvss avss dvdd dvdd taken_s   sky130_fd_sc_hd__nand2b_1
xtkhold load_n    taken_s dvss avss dvdd dvdd taken_n     sky130_fd_sc_hd__nand2b_1
xldreq  load_n    taken_n dvss avss dvdd dvdd load_req_n  sky130_fd_sc_hd__nand2b_1
xclkreq comp_en   load_req_n dvss avss dvdd dvdd clk_req  sky130_fd_sc_hd__nand2b_1

* wire
cwsp    sigp      avss 15f
cwsn    sign      avss 15f
cwtp    trimp     avss 10f
cwtn    trimn     avss 10f
cwcp    casp      avss 10f
cwcn    casn      avss 10f
cwclk   clk_cmp   dvss 10f
.ends ennlux_channel
