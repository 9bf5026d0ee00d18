* ---------------------------------------------------------------------------
* ennlux_energy.spice : energy loads and output followers
* ---------------------------------------------------------------------------
* slp takes the signal side's common-gate slice and sln the dummy side's
* and the sink's, so eoutp - eoutn rises with the input charge. The loads
* hold about 200 ns, longer than the 40 ns scintillation decay, so the
* peak follows the charge. hq_en low turns off the level currents and the
* followers; the slices are steered away in ennlux_overflow.

.subckt ennlux_energy vdd vss vbn hq_en slp sln eoutp eoutn

* ---------------------------------------------------------------------------
* hq_en buffer
* ---------------------------------------------------------------------------
* minimum inverters, the pfet twice the nfet; they drive only the switches'
* gates, and hq_en moves only after the search
xmi1p   hqb    hq_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi1n   hqb    hq_en  vss    vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15        ad=0.29    as=0.29    pd=2.58    ps=2.58
xmi2p   hqe    hqb    vdd    vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmi2n   hqe    hqb    vss    vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15        ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* 3.3 kohm and 60 pF, 200 ns
xrlp    vdd    slp           vss  sky130_fd_pr__res_high_po_1p41 l=14
xclpa   vdd    slp                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100
xclpb   vdd    slp                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100
xclpc   vdd    slp                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100
xrln    vdd    sln           vss  sky130_fd_pr__res_high_po_1p41 l=14
xclna   vdd    sln                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100
xclnb   vdd    sln                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100
xclnc   vdd    sln                       sky130_fd_pr__cap_mim_m3_1  w=100 l=100

* ---------------------------------------------------------------------------
* Level currents
* ---------------------------------------------------------------------------
* 120 uA a side sets the loads near vdd - 0.4 V, inside the followers' range;
* the switches xmsp and xmsn are small, as they only cut that current
xmsp    slp    hqe    lsp    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmlp    lsp    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=24     l=1           ad=6.96    as=6.96    pd=48.58   ps=48.58
xmsn    sln    hqe    lsn    vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58
xmln    lsn    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=24     l=1           ad=6.96    as=6.96    pd=48.58   ps=48.58

* ---------------------------------------------------------------------------
* Followers
* ---------------------------------------------------------------------------
* 100 uA a side into 0.5 pF, far faster than the load; xmgp and xmgn only
* cut the current, as xmsp and xmsn do
xmfp    vdd    slp    eoutp  vss  sky130_fd_pr__nfet_01v8     w=10     l=0.5         ad=2.9     as=2.9     pd=20.58   ps=20.58
xmfn    vdd    sln    eoutn  vss  sky130_fd_pr__nfet_01v8     w=10     l=0.5         ad=2.9     as=2.9     pd=20.58   ps=20.58
xmgp    eoutp  hqe    fsp    vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58
xmbp    fsp    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=20     l=1           ad=5.8     as=5.8     pd=40.58   ps=40.58
xmgn    eoutn  hqe    fsn    vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58
xmbn    fsn    vbn    vss    vss  sky130_fd_pr__nfet_01v8     w=20     l=1           ad=5.8     as=5.8     pd=40.58   ps=40.58

.ends ennlux_energy
