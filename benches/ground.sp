ennlux ground: clock spur through package pins, sensor on the board's avss
* ---------------------------------------------------------------------------
* ground.sp : clock spur through package pins, loaded code
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sipm.spice
.include $ROOT/benches/lib/sar.spice
.include $ROOT/cells/ennlux_core.spice
.include $ROOT/cells/ennlux_channel.spice

* ---------------------------------------------------------------------------
* options
* ---------------------------------------------------------------------------
* KLU gives the same spurs as the default solver here, within 1 uV at tt, in
* a little over half the time.
.option num_threads=1 klu

* Currents converge to 1 nA. At the default 1 pA an earlier deck with the
* sensor's supply on the die's avss stopped with too small a timestep, and
* this deck has not been run at the default.
.option abstol=1e-9

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* The run starts from the operating point with the sensor charged, and the
* clock runs at its pin from 20 ns to the end, rising at 20 ns + k 20 ns.
* load is high from the start with code_in at 33, so the logic takes code 33
* on the third edge after rst_n is released at 50 ns and done rises at
* 0.10 us. The spur with load held high is read from 0.45 to 1.55 us. load
* falls at 1.565 us, halfway through a high clock phase, and the spur with
* load low is read from 1.7 to 2.8 us.

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd_b  0.5
cdec    avdd_b  0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd_b  0.5
cdecd   dvdd_b  0       1n
ibias   avdd_b  ibias   20u
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k
vclk    clk_s   0       pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
rclk    clk_s   clk     50
vrst    rst_s   0       pwl(0 0 50n 0 50.1n {vdd})
rrst    rst_s   rst_n   1k
vload   load_s  0       pwl(0 {vdd} 1.565u {vdd} 1.5651u 0)
rload   load_s  load    1k

* code_in = 33
vcodeh  code_high 0     {vdd}
vcodel  code_low  0     0

* ---------------------------------------------------------------------------
* package
* ---------------------------------------------------------------------------
* Board-side decoupling sits ahead of the pins, and the die has none beyond
* what its cells contain.
lavdd   avdd_b  avdd_p  1n
ravdd   avdd_p  avdd    0.1
lavss   0       avss_p  1n
ravss   avss_p  avss    0.1
ldvdd   dvdd_b  dvdd_p  1n
rdvdd   dvdd_p  dvdd    0.1
ldvss   0       dvss_p  1n
rdvss   dvss_p  dvss    0.1
lin     anode   in_p    1n
rin     in_p    in      0.1

* ---------------------------------------------------------------------------
* sensor
* ---------------------------------------------------------------------------
* The bias supply's source and filter capacitor return to the board side of
* the avss pin, the only side that a board can reach.
xsup    cathode 0       sipm_supply
xsipm   cathode anode   cell    sipm

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xdut    avdd avss dvdd dvss in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
vhq     hq_s    0       {vdd}
rhq     hq_s    hq_en   1k

xlogic  dvdd 0 clk_logic rst_n comp load code_high code_low code_low code_low code_low code_high
+       d0 d1 d2 d3 d4 d5 comp_en done ennlux_sar_logic supply={vdd}
xdone   done dvss avss dvdd dvdd done_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn avss dvss dvdd done load clk_logic d0 d1 d2 d3 d4 d5
tran 0.5n 2.85u
let vdiff = v(outp) - v(outn)
let supply = v(dvdd)
wrdata ground.txt vdiff avss dvss supply done load clk_logic d0 d1 d2 d3 d4 d5
.endc
.end
