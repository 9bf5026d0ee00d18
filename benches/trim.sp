ennlux trim: offset search with seeded noise and the comparator's trip point
* ---------------------------------------------------------------------------
* trim.sp : search with noise, then trip point by bisection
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
* KLU gives the same waveforms as the default solver here, in about three
* quarters of the time.
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* Clock edges rise at 0.1 us + k 20 ns and the run starts from the operating
* point, with the sensor charged. The search is released at 0.21 us, its first
* trial code is applied at 0.84 us and it ends at 2.04 us, with noise on the
* outputs until 2.05 us. The channel then gates its clock at the pin, so load
* is raised at 2.097 us with code_in fed back from the code, which keeps the
* clock running and the searched code in place. test_en then fires the
* comparator on every third clock edge (2.12 us + k 60 ns, 8 firings), as
* the search does, so its kickback leaves the same memory on the input
* filter. The codes of the trim figures are read as operating points in
* trim_drift.sp.
vrst    rst_s   0       pwl(0 0 0.21u 0 0.211u {vdd})
rrst    rst_s   rst_n   1k
vtest   test_s  0       pulse(0 {vdd} 2.105u 100p 100p 19.8n 60n 8)
rtest   test_s  test_en 1k
vload   load_s  0       pwl(0 0 2.097u 0 2.098u {vdd})
rload   load_s  load    1k

* trip point by bisection of the input current
* The first firing reads the searched code with no current. After each
* firing the comparator's latch steps acc (uA) up when it read high and
* down when it read low, 0.54 uA first and 1.8 times less each firing, so
* the seven steps reach +-1.2 uA (about +-2.8 LSB at the outputs). Each
* step is more than half the one before, so a decision upset by a step that
* has not quite settled is made good by the later ones. Each step is taken
* 5 to 10 ns after its firing, and the outputs then settle for 50 ns.
vgate   gate    0       pulse(0 1 2.125u 0.5n 0.5n 4n 60n 7)
rgate   gate    0       1k
bstep   0       acc     i = 1n * v(gate) * 0.54 / 4.5n * pow(1.8, -floor((time - 2.12u) / 60n))
+                           * (v(comp) > {vdd / 2} ? 1 : -1)
cacc    acc     0       1n
racc    acc     0       1g
btrip   in      0       i = 1u * v(acc)

* noise sequence on nseq, held values scaled to the target in each window
.include trim_sequence.spice

* ---------------------------------------------------------------------------
* logic
* ---------------------------------------------------------------------------
* the comparator keeps firing after the search while test_en is high
xlogic  dvdd 0 clk_logic rst_n comp load d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 search_en done
+       ennlux_sar_logic supply={vdd}

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save avdd dvdd outp outn comp d0 d1 d2 d3 d4 d5 xdut.xcmp.filtp xdut.xcmp.filtn
tran 0.5n 2.56u
let vdiff = v(outp) - v(outn)
let vfilt = v(xdut.xcmp.filtp) - v(xdut.xcmp.filtn)
let supply = v(dvdd)
wrdata trim.txt vdiff vfilt supply comp d0 d1 d2 d3 d4 d5
.endc
.end
