ennlux energy_block: time constant of the energy loads
* ---------------------------------------------------------------------------
* energy_block.sp : decay of the energy output after a charge on slp
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* vbn is the channel's at rest at each corner, a corner parameter. The
* slices stand as their rest currents, 1/31 of the common gates' bias.
* 0.5 pC leaves slp in 10 ns from 100 ns on, a small signal on the 60 pF.
vsup    vdd_s   0       {vdd}
rsup    vdd_s   vdd     0.5
cdec    vdd     0       1n
vvbn    vbn     0       {vbn}
vhq     hq_en   0       {vdd}
islp    slp     0       6u
isln    sln     0       6u
idump   slp     0       pulse(0 50u 100n 0.2n 0.2n 10n 10u)

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
xdut    vdd 0 vbn hq_en slp sln eoutp eoutn ennlux_energy
clp     eoutp   0       0.5p
cln     eoutn   0       0.5p

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* The time constant is the 1/e time of the differential output, counted
* from the end of the dump.
.control
tran 0.5n 1.5u
let diff = v(eoutp) - v(eoutn)
meas tran base find diff at=95n
meas tran start find diff at=110.4n
let target = base + (start - base)/exp(1)
meas tran settle when diff=target cross=1 td=110.4n
let energy_tau_ns = 1e9*(settle - 110.4n)
let step_mv = 1e3*(start - base)
echo "energy_tau_ns = $&energy_tau_ns"
echo "energy_step_mv = $&step_mv"
.endc
.end
