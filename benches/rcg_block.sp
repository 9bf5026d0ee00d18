Ennlux rcg: input resistance of the drawn current buffer alone
* ---------------------------------------------------------------------------
* rcg_block.sp : input resistance of the buffer with the sensor
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* include
* ---------------------------------------------------------------------------
.include $ROOT/benches/lib/sipm.spice

* ---------------------------------------------------------------------------
* supply and vbn, from the 20 uA reference as in the bias cell
* ---------------------------------------------------------------------------
vsup    vdd     0       {vdd}
ibias   vdd     vbn     20u
xmref   vbn     vbn     0       0       sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* sensor, with an ammeter so that its current can be taken out of Rin
* ---------------------------------------------------------------------------
xsup    cathode 0       sipm_supply
xs      cathode anode   cell    sipm
vsense  anode   in      0
iin     0       in      dc 0 ac 1

* ---------------------------------------------------------------------------
* buffer, loops closed as in the channel
* ---------------------------------------------------------------------------
xdut    vdd 0 in dum sigp sign trimp trimn vbn gsig gsig gdum gdum ennlux_rcg

* trim DAC at code 32 after the search: 32 units to trimp, 31 to trimn
itrimp  trimp   0       32u
itrimn  trimn   0       31u

* first stage's input
clsig   sigp    0       60f
cldum   sign    0       60f

* ---------------------------------------------------------------------------
* control
* ---------------------------------------------------------------------------
.control
op
let anode_v   = v(in)
let dummy_v   = v(dum)
let offset_mv = 1000*(v(sign) - v(sigp))
print anode_v dummy_v offset_mv

* Rin at 1 MHz, where the sensor's 307 pF is 520 ohm against a few ohm
ac lin 1 1meg 1meg
let rin_ohm = mag(v(in)/(1 + i(vsense)))
print rin_ohm
.endc
.end
