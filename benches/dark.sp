ennlux dark: offset searches under dark pulses with the sensor biased
* ---------------------------------------------------------------------------
* dark.sp : searches with a dark-pulse train and with an MSB burst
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
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* parameters
* ---------------------------------------------------------------------------
* Icarus runs once a process, so the three searches share one transient and
* are restarted through rst_n. Clock edges rise at 0.1 us + k 20 ns and the
* run starts from the operating point, with the sensor charged.
*   reference, no pulses  released 0.21 us, first trial 0.84 us, done 2.04 us
*   Poisson train         released 2.41 us, first trial 3.04 us, done 4.24 us
*   MSB burst             released 4.61 us, first trial 5.24 us, done 6.44 us
* The burst's MSB comparisons fire at 5.30, 5.36 and 5.42 us.
.param ioffset = 3u

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
vsup    avdd_s  0       {vdd}
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       {vdd}
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
ibias   avdd     ibias   20u
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k
vclk    clk_s   0       pulse(0 {vdd} 0.1u 100p 100p 9.9n 20n)
rclk    clk_s   clk     50
vrst    rst_s   0       pwl(0 0 0.21u 0 0.211u {vdd} 2.30u {vdd} 2.301u 0 2.41u 0 2.411u {vdd}
+                           4.50u {vdd} 4.501u 0 4.61u 0 4.611u {vdd})
rrst    rst_s   rst_n   1k
vload   load    0       0
vci     ci      0       0

* Input offset current, about -45 mV at the outputs at tt, so the MSB must
* read low and a burst that forces it high ends the search far away.
ioff    in      0       {ioffset}

* sensor
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm

* Poisson train during the second search
.include $ROOT/benches/lib/dark_train.spice

* Burst on the third search: a filtered pulse peaks 10 ns after its onset,
* so each starts 10 ns before one of the three MSB firings.
xburst0 cathode cell    sipm_avalanche t0=5.29u
xburst1 cathode cell    sipm_avalanche t0=5.35u
xburst2 cathode cell    sipm_avalanche t0=5.41u

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------
xdut    avdd 0 dvdd 0 in vctrl ibias clk load clk_logic comp_en d0 d1 d2 d3 d4 d5 done outp outn comp compb hq_en eoutp eoutn ennlux_channel
clp     outp    0       0.5p
cln     outn    0       0.5p
clep    eoutp   0       0.5p
clen    eoutn   0       0.5p
vhq     hq_s    0       {vdd}
rhq     hq_s    hq_en   1k

xlogic  dvdd 0 clk_logic rst_n comp load ci ci ci ci ci ci d0 d1 d2 d3 d4 d5 comp_en done
+       ennlux_sar_logic supply={vdd}
xdone   done 0 0 dvdd dvdd done_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save avdd dvdd outp outn d0 d1 d2 d3 d4 d5
tran 0.5n 6.55u
let vdiff = v(outp) - v(outn)
let supply = v(dvdd)
wrdata dark.txt vdiff supply d0 d1 d2 d3 d4 d5
.endc
.end
