ennlux hq: scintillation events of 50 to 3000 photoelectrons, then an SPE
* ---------------------------------------------------------------------------
* hq.sp : energy output against charge, anode and recovery
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/channel_static.spice
.option num_threads=1 klu

* ---------------------------------------------------------------------------
* sources
* ---------------------------------------------------------------------------
* The group's avalanche current rises with 0.2 ns and decays with the
* crystal's 40 ns from 1 ns on; the peak is scaled so that the event
* carries ngroup photoelectrons of 160 fC. A source timed at 1 s is off.
.param qcell  = 160f
.param trise  = 0.2n
.param tedge  = 1n
.param tdecay = 40n
.param tevent = 20n
.param tref   = 1
.param tspe   = 1
iscint  cathode group   exp(0 {ngroup*qcell/(tedge - trise + tdecay)} {tevent} {trise} {tevent + tedge} {tdecay})
xref    cathode cell    sipm_avalanche t0={tref}
xspe    cathode cell    sipm_avalanche t0={tspe}

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
* Every event is a short run of its own on the static channel. The 3000
* photoelectron event comes last, with a reference SPE at rest ahead of it
* and one SPE 500 ns after its start.
.control
set wr_singlescale
set wr_vecnames
save outp outn eoutp eoutn in avdd dvdd vsup#branch vsupd#branch

* an SPE at rest with the energy path on, then off
* These runs take the spe bench's 20 ps step, because the 0.1 ns step of
* the event runs reads SPE peaks high (236 against 209 mV at tt).
alterparam tref = 20n
reset
tran 20p 100n
let vdiff = v(outp) - v(outn)
wrdata hq_on.txt vdiff

alterparam hqen = 0
reset
tran 20p 100n
let vdiff = v(outp) - v(outn)
let power = -v(avdd)*i(vsup) - v(dvdd)*i(vsupd)
wrdata hq_off.txt vdiff power

* events
alterparam hqen = 1
alterparam tref = 1
foreach photoelectrons 50 100 150 200 300 1000 2000
  alterparam ngroup = $photoelectrons
  reset
  tran 0.1n 250n
  let energy = v(eoutp) - v(eoutn)
  let anode = v(in)
  wrdata hq_{$photoelectrons}.txt energy anode
end

* largest event, reference SPE at 20 ns, event at 100 ns, SPE at 600 ns
alterparam ngroup = 3000
alterparam tref = 20n
alterparam tevent = 100n
alterparam tspe = 600n
reset
tran 0.1n 700n
let vdiff = v(outp) - v(outn)
let energy = v(eoutp) - v(eoutn)
let anode = v(in)
let power = -v(avdd)*i(vsup) - v(dvdd)*i(vsupd)
wrdata hq_3000.txt vdiff energy anode power
.endc
.end
