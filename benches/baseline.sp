ennlux baseline: ten pulses at 5 Mcps
* ---------------------------------------------------------------------------
* baseline.sp : baseline under ten pulses at 5 Mcps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
xav0    cathode cell    sipm_avalanche t0=100n
xav1    cathode cell    sipm_avalanche t0=300n
xav2    cathode cell    sipm_avalanche t0=500n
xav3    cathode cell    sipm_avalanche t0=700n
xav4    cathode cell    sipm_avalanche t0=900n
xav5    cathode cell    sipm_avalanche t0=1100n
xav6    cathode cell    sipm_avalanche t0=1300n
xav7    cathode cell    sipm_avalanche t0=1500n
xav8    cathode cell    sipm_avalanche t0=1700n
xav9    cathode cell    sipm_avalanche t0=1900n

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 50p 2.1u
let vdiff = v(outp) - v(outn)
wrdata baseline.txt vdiff
.endc
.end
