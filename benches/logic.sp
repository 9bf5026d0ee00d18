ennlux logic: search logic in Icarus around the channel's Verilog-A model
* ---------------------------------------------------------------------------
* logic.sp : one case of the self-checking logic bench
* ---------------------------------------------------------------------------
* Run by logic.py, which writes logic_case.spice with the model card
* (ennlux_logic), rst_n, load and code_in, any dark pulses and the stop time.

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sipm.spice
.include $ROOT/benches/lib/sar.spice
.include logic_case.spice

* ---------------------------------------------------------------------------
* options
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* Clock edges rise at 0.1 us + k 20 ns, so a release at 0.21 us gives the
* first trial code at 0.84 us.
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k
vclk    clk_s   0       pulse(0 {vdd} 0.1u 100p 100p 9.9n 20n)
rclk    clk_s   clk     50

* sensor, biased as at power-up
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm

* ---------------------------------------------------------------------------
* model and logic
* ---------------------------------------------------------------------------
nchan   in vctrl d0 d1 d2 d3 d4 d5 done outp outn comp avdd 0 ennlux_logic
clp     outp    0       0.5p
cln     outn    0       0.5p

xlogic  dvdd 0 clk rst_n comp load ci0 ci1 ci2 ci3 ci4 ci5 d0 d1 d2 d3 d4 d5 comp_en done
+       ennlux_sar_logic supply={vdd}

* every bridge output drives a kit inverter
xl0     d0      0 0 dvdd dvdd d0_b      sky130_fd_sc_hd__inv_1
xl1     d1      0 0 dvdd dvdd d1_b      sky130_fd_sc_hd__inv_1
xl2     d2      0 0 dvdd dvdd d2_b      sky130_fd_sc_hd__inv_1
xl3     d3      0 0 dvdd dvdd d3_b      sky130_fd_sc_hd__inv_1
xl4     d4      0 0 dvdd dvdd d4_b      sky130_fd_sc_hd__inv_1
xl5     d5      0 0 dvdd dvdd d5_b      sky130_fd_sc_hd__inv_1
xldone  done    0 0 dvdd dvdd done_b    sky130_fd_sc_hd__inv_1
xlen    comp_en 0 0 dvdd dvdd comp_en_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save avdd dvdd outp outn comp clk rst_n d0 d1 d2 d3 d4 d5 done comp_en
tran 0.2n $&tstop
let vdiff = v(outp) - v(outn)
let supply = v(dvdd)
wrdata logic.txt vdiff supply comp clk rst_n d0 d1 d2 d3 d4 d5 done comp_en
.endc
.end
