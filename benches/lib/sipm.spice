* ---------------------------------------------------------------------------
* sipm.spice : Corsi model of the S10931-050P SiPM, bench only
* ---------------------------------------------------------------------------
* Parameters from Design of an analogue front-end for SiPM, section 2.3.
* One microcell fires (node cell), the other 3599 are lumped as a passive
* cell. Avalanche currents are added by the bench with sipm_avalanche.

.subckt sipm cathode anode cell
.param ncell = 3600
.param cd    = 80.14f
.param cq    = 15.49f
.param rq    = 49.6k
.param cg    = 18.24p

* fired microcell
cdf   cathode cell  {cd}
rqf   cell    anode {rq}
cqf   cell    anode {cq}

* passive microcells, lumped
cdp   cathode pas   {cd*(ncell-1)}
rqp   pas     anode {rq/(ncell-1)}
cqp   pas     anode {cq*(ncell-1)}

* grid
cgr   cathode anode {cg}
.ends sipm

* The same sensor with a group of ngroup microcells fired together (node
* group) beside the single fired cell, for events of many photoelectrons.
.subckt sipm_group cathode anode cell group ngroup=100
.param ncell = 3600
.param cd    = 80.14f
.param cq    = 15.49f
.param rq    = 49.6k
.param cg    = 18.24p

* fired group
cdg   cathode group {cd*ngroup}
rqg   group   anode {rq/ngroup}
cqg   group   anode {cq*ngroup}

* fired microcell
cdf   cathode cell  {cd}
rqf   cell    anode {rq}
cqf   cell    anode {cq}

* passive microcells, lumped
cdp   cathode pas   {cd*(ncell-ngroup-1)}
rqp   pas     anode {rq/(ncell-ngroup-1)}
cqp   pas     anode {cq*(ncell-ngroup-1)}

* grid
cgr   cathode anode {cg}
.ends sipm_group

* Avalanche of one microcell at time t0: 160 fC with the discharge time
* constant Rd (Cd + Cq) = 95.6 ps. The 5 ps rise keeps the step
* resolvable, and the peak is scaled so that the pulse carries 160 fC.
.subckt sipm_avalanche cathode cell t0=10n q=160f
.param tdis  = 95.6p
.param trise = 5p
.param ipk   = {q/(4*trise + tdis*(1-exp(-5)))}
iav cathode cell exp(0 {ipk} {t0} {trise} {t0+5*trise} {tdis})
.ends sipm_avalanche

* Bias supply: 70 V through an RC filter, as on a sensor board
.subckt sipm_supply cathode vss vbias=70
vhv   hv      vss     dc {vbias}
rhv   hv      cathode 1k
chv   cathode vss     100n
.ends sipm_supply
