ennlux channel: power-up, offset search with dark pulses, pulse train, idle power
* ---------------------------------------------------------------------------
* channel.sp : power-up, search with dark pulses, pulse train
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
* Clock edges rise at 1.2 us + k 20 ns. rst_n is released at 4.11 us, 3 us
* after vdd is valid, so the first trial code is applied at 4.74 us and the
* comparator fires for the MSB at 4.80, 4.86 and 4.92 us and for the LSB at
* 5.80, 5.86 and 5.92 us. The first search ends at 5.94 us. Ten pulses
* follow from 6.2 us, and a second search without dark pulses, released at
* 8.41 us, ends at 10.24 us.
.param ioffset = 3u

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
vsup    avdd_s  0       pwl(0 0 0.1u 0 1.1u {vdd})
rsup    avdd_s  avdd    0.5
cdec    avdd    0       1n
vsupd   dvdd_s  0       pwl(0 0 0.1u 0 1.1u {vdd})
rsupd   dvdd_s  dvdd    0.5
cdecd   dvdd    0       1n
ibias   avdd     ibias   pwl(0 0 0.1u 0 1.1u 20u)
vvctrl  vctrl_s 0       1.8
rvctrl  vctrl_s vctrl   1k
vclk    clk_s   0       pulse(0 {vdd} 1.2u 100p 100p 9.9n 20n)
rclk    clk_s   clk     50
vrst    rst_s   0       pwl(0 0 4.11u 0 4.111u {vdd} 8.31u {vdd} 8.311u 0 8.41u 0 8.411u {vdd})
rrst    rst_s   rst_n   1k
vload   load    0       0
vci     ci      0       0

* Input offset current, about -45 mV at the outputs at tt. A dark pulse
* reaches about 100 mV at the comparator's filtered inputs, so a search that
* kept a bit on one high comparison would keep the MSB and end 6 LSB or more
* from the code found without pulses.
ioff    in      0       {ioffset}

* Dark pulses peak at the comparator's filtered inputs 10 ns after onset,
* so each starts 10 ns before the comparator's last firing for the MSB and
* for the LSB.
xsup    cathode 0       sipm_supply
xsipm   cathode in      cell    sipm
xdmsb   cathode cell    sipm_avalanche t0=4.91u
xdlsb   cathode cell    sipm_avalanche t0=5.91u

* ten pulses after the search
xp0     cathode cell    sipm_avalanche t0=6.2u
xp1     cathode cell    sipm_avalanche t0=6.4u
xp2     cathode cell    sipm_avalanche t0=6.6u
xp3     cathode cell    sipm_avalanche t0=6.8u
xp4     cathode cell    sipm_avalanche t0=7.0u
xp5     cathode cell    sipm_avalanche t0=7.2u
xp6     cathode cell    sipm_avalanche t0=7.4u
xp7     cathode cell    sipm_avalanche t0=7.6u
xp8     cathode cell    sipm_avalanche t0=7.8u
xp9     cathode cell    sipm_avalanche t0=8.0u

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
save avdd dvdd outp outn in d0 d1 d2 d3 d4 d5 vsup#branch vsupd#branch
tran 0.5n 10.3u
let vdiff = v(outp) - v(outn)
let power = -v(avdd)*i(vsup) - v(dvdd)*i(vsupd)
let supply = v(dvdd)
wrdata channel.txt vdiff supply power in d0 d1 d2 d3 d4 d5
.endc
.end
