ennlux ground_board: clock spur after the search, sensor on board ground
* ---------------------------------------------------------------------------
* ground_board.sp : the ground bench, sensor returned to board ground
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
.option num_threads=1

* Currents converge to 1 nA, as in the ground bench, which needs it for the
* sensor's bias supply on avss.
.option abstol=1e-9

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* The run starts from the operating point with the sensor charged. Clock
* edges rise at 0.1 us + k 20 ns from there to the end, rst_n is released at
* 0.21 us, the first trial code is applied at 0.84 us and done rises at
* 2.04 us. The spur is read from 2.5 to 3.6 us.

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
vclk    clk_s   0       pulse(0 {vdd} 0.1u 100p 100p 9.9n 20n)
rclk    clk_s   clk     50
vrst    rst_s   0       pwl(0 0 0.21u 0 0.211u {vdd})
rrst    rst_s   rst_n   1k
vload   load    0       0
vci     ci      0       0

* ---------------------------------------------------------------------------
* package
* ---------------------------------------------------------------------------
lavdd   avdd_b  avdd_p  1n
ravdd   avdd_p  avdd    0.1
lavss   0       avss_p  1n
ravss   avss_p  avss    0.1
ldvdd   dvdd_b  dvdd_p  1n
rdvdd   dvdd_p  dvdd    0.1
ldvss   0       dvss_p  1n
rdvss   dvss_p  dvss    0.1

* on-chip decoupling
cavdd   avdd    avss    1n
cdvdd   dvdd    dvss    1n

* ---------------------------------------------------------------------------
* sensor
* ---------------------------------------------------------------------------
* The bias supply's source and filter capacitor return to the bench's
* ground, beside the package's avss pin. Every element and option is
* that of the ground bench.
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xdut    avdd avss dvdd dvss in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p

xlogic  dvdd 0 clk_logic rst_n comp load ci ci ci ci ci ci d0 d1 d2 d3 d4 d5 comp_en done
+       ennlux_sar_logic supply={vdd}
xdone   done dvss avss dvdd dvdd done_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn avss dvss dvdd done clk_logic d0 d1 d2 d3 d4 d5
tran 0.5n 3.65u
let vdiff = v(outp) - v(outn)
let supply = v(dvdd)
wrdata ground_board.txt vdiff avss dvss supply done clk_logic d0 d1 d2 d3 d4 d5
.endc
.end
