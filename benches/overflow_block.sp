ennlux overflow_block: overflow sink's current at full drive, anode 100 mV above rest
* ---------------------------------------------------------------------------
* overflow_block.sp : overflow sink's current at full drive
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* anode, gdum, vbn and level are the channel's operating point at rest at
* each corner, given as corner parameters. gsig and gsen sit 1 V below gdum,
* so the common-gate slice is off and the threshold amplifier's drive is at
* its limit. The energy loads' 60 pF hold slp and sln over an event, so
* they stand here as sources at their rest.
vsup    vdd_s   0       {vdd}
rsup    vdd_s   vdd     0.5
cdec    vdd     0       1n
vin     in      0       {anode + 0.1}
vdum    dum     0       {anode}
vgdum   gdum    0       {gdum}
vgsig   gsig    0       {gdum - 1.0}
vvbn    vbn     0       {vbn}
vhq     hq_en   0       {vdd}
vslp    slp     0       {level}
vsln    sln     0       {level}

* ---------------------------------------------------------------------------
* Block
* ---------------------------------------------------------------------------
xdut    vdd 0 in dum gsig gsig gdum vbn hq_en slp sln ennlux_overflow

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* Every current that leaves the anode is the sink's, since the slice is off.
.control
op
let overflow_sink_ma = -1e3*i(vin)
echo "overflow_sink_ma = $&overflow_sink_ma"
.endc
.end
