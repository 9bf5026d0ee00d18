ennlux trim: offset search with seeded noise, comparator trip point and forced codes
* ---------------------------------------------------------------------------
* trim.sp : search with noise, trip point and forced codes
* ---------------------------------------------------------------------------
* Run by trim.py, which sets noise_sigma from trim_noise.sp and writes the
* seeded noise sequence (trim_sequence.spice) first.

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/trim_channel.spice
.include $ROOT/benches/lib/sar.spice

* ---------------------------------------------------------------------------
* options
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* Clock edges rise at 0.1 us + k 20 ns and the run starts from the operating
* point, with the sensor charged. The search is released at 0.21 us, its first
* trial code is applied at 0.84 us and it ends at 2.04 us, with noise on the
* outputs until 2.05 us. The channel then gates its clock at the pin, so load
* is raised at 2.097 us with code_in fed back from the code, which keeps the
* clock running and the searched code in place. test_en then fires the
* comparator on every third clock edge (2.12 us + k 60 ns, 50 firings), as
* the search does, so its kickback leaves the same memory on the input
* filter. From 2.10 us to 5.06 us a slow input current sweeps the outputs
* through the trip point around the searched code. At 5.07 us code_in is
* switched to the forced codes, and from 5.08 us every code from 0 to 63 is
* loaded in turn, one a clock, with the comparator idle. The outputs settle
* to within 0.7 mV of their 40 ns value in 20 ns, so one clock is enough.
vrst    rst_s   0       pwl(0 0 0.21u 0 0.211u {vdd})
rrst    rst_s   rst_n   1k
vtest   test_s  0       pulse(0 {vdd} 2.105u 100p 100p 19.8n 60n 50)
rtest   test_s  test_en 1k
vload   load_s  0       pwl(0 0 2.097u 0 2.098u {vdd})
rload   load_s  load    1k
vsel    sel     0       pwl(0 0 5.07u 0 5.071u 1)
rsel    sel     0       1k
vci0    cf0     0       pulse(0 {vdd} 5.09u 100p 100p 19.9n 40n)
vci1    cf1     0       pulse(0 {vdd} 5.11u 100p 100p 39.9n 80n)
vci2    cf2     0       pulse(0 {vdd} 5.15u 100p 100p 79.9n 160n)
vci3    cf3     0       pulse(0 {vdd} 5.23u 100p 100p 159.9n 320n)
vci4    cf4     0       pulse(0 {vdd} 5.39u 100p 100p 319.9n 640n)
vci5    cf5     0       pulse(0 {vdd} 5.71u 100p 100p 639.9n 1280n)

* code_in: the code itself until 5.07 us, the forced codes after
bci0    ci0     0       v = v(sel) * v(cf0) + (1 - v(sel)) * v(d0)
bci1    ci1     0       v = v(sel) * v(cf1) + (1 - v(sel)) * v(d1)
bci2    ci2     0       v = v(sel) * v(cf2) + (1 - v(sel)) * v(d2)
bci3    ci3     0       v = v(sel) * v(cf3) + (1 - v(sel)) * v(d3)
bci4    ci4     0       v = v(sel) * v(cf4) + (1 - v(sel)) * v(d4)
bci5    ci5     0       v = v(sel) * v(cf5) + (1 - v(sel)) * v(d5)

* trip sweep, about +-20 mV at the outputs
itrip   in      0       pwl(0 0 2.09u 0 2.10u 1.2u 5.06u -1.2u 5.07u 0)

* noise sequence on nseq, held values scaled to the target in each window
.include trim_sequence.spice

* ---------------------------------------------------------------------------
* logic
* ---------------------------------------------------------------------------
* the comparator keeps firing after the search while test_en is high
xlogic  dvdd 0 clk_logic rst_n comp load ci0 ci1 ci2 ci3 ci4 ci5 d0 d1 d2 d3 d4 d5 search_en done
+       ennlux_sar_logic supply={vdd}

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save avdd dvdd outp outn comp d0 d1 d2 d3 d4 d5 xdut.xcmp.filtp xdut.xcmp.filtn
tran 0.5n 6.37u
let vdiff = v(outp) - v(outn)
let vfilt = v(xdut.xcmp.filtp) - v(xdut.xcmp.filtn)
let supply = v(dvdd)
wrdata trim.txt vdiff vfilt supply comp d0 d1 d2 d3 d4 d5
.endc
.end
