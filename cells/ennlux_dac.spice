* ---------------------------------------------------------------------------
* ennlux_dac.spice : 6-bit trim DAC, written by gen_dac.py
* ---------------------------------------------------------------------------
* Unit sources of 1 uA (W/L = 1/5 against the 4/1 reference) are separate
* instances so that each draws its own mismatch. Bit k steers 2^k units to
* ioutp when dk is high, so a higher code pulls the positive side down.
*
* One more source of about 1.44 units is steered to ioutn while done is low
* and to vdd after it. It lifts the output by 0.72 LSB during the search: half
* an LSB, so the search rounds to the nearest code instead of truncating,
* and 0.22 LSB against the bias of the three-comparison rule, which keeps
* a bit only when all three read high and so decides 0.82 sigma above the
* trip point (channel noise about 0.27 LSB rms at the comparator).

.subckt ennlux_dac vdd vss d0 d1 d2 d3 d4 d5 done ioutp ioutn vbn

* bit drivers
xinvn0  d0   vss vss vdd vdd nb0 sky130_fd_sc_hd__inv_1
xinvp0  nb0  vss vss vdd vdd pb0 sky130_fd_sc_hd__inv_1
xinvn1  d1   vss vss vdd vdd nb1 sky130_fd_sc_hd__inv_1
xinvp1  nb1  vss vss vdd vdd pb1 sky130_fd_sc_hd__inv_1
xinvn2  d2   vss vss vdd vdd nb2 sky130_fd_sc_hd__inv_1
xinvp2  nb2  vss vss vdd vdd pb2 sky130_fd_sc_hd__inv_1
xinvn3  d3   vss vss vdd vdd nb3 sky130_fd_sc_hd__inv_1
xinvp3  nb3  vss vss vdd vdd pb3 sky130_fd_sc_hd__inv_1
xinvn4  d4   vss vss vdd vdd nb4 sky130_fd_sc_hd__inv_1
xinvp4  nb4  vss vss vdd vdd pb4 sky130_fd_sc_hd__inv_1
xinvn5  d5   vss vss vdd vdd nb5 sky130_fd_sc_hd__inv_1
xinvp5  nb5  vss vss vdd vdd pb5 sky130_fd_sc_hd__inv_1
xinvnh  done  vss vss vdd vdd nbh sky130_fd_sc_hd__inv_1
xinvph  nbh   vss vss vdd vdd pbh sky130_fd_sc_hd__inv_1

* steering switches, sized with the group current
xswp0   ioutp pb0 unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswn0   ioutn nb0 unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp1   ioutp pb1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswn1   ioutn nb1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp2   ioutp pb2 unit2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswn2   ioutn nb2 unit2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswp3   ioutp pb3 unit3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswn3   ioutn nb3 unit3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswp4   ioutp pb4 unit4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswn4   ioutn nb4 unit4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswp5   ioutp pb5 unit5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswn5   ioutn nb5 unit5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswhn   ioutn nbh  unith vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswhd   vdd   pbh  unith vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* unit sources, 1 uA each
xu0_0   unit0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_0   unit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1   unit1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_0   unit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_1   unit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2   unit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3   unit2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_0   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_1   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7   unit3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_0   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_1   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9   unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15  unit4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_0   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_1   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_2   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_3   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_4   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_5   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_6   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_7   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_8   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_9   unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_10  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_11  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_12  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_13  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_14  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_15  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_16  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_17  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_18  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_19  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_20  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_21  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_22  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_23  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_24  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_25  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_26  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_27  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_28  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_29  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_30  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_31  unit5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58

* search shift, 0.72 LSB; 1.3 um wide because a 1 um unit loses width at its edges
xuh     unith vbn vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=5    ad=0.377 as=0.377 pd=3.18 ps=3.18

* unit in the slot mirrored from bit 0
xdumh    vss   vbn vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies around the array
xdum0    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum1    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum2    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum3    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum4    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum5    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum6    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum7    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum8    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum9    vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum10   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum11   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum12   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum13   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum14   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum15   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum16   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum17   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum18   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum19   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum20   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum21   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum22   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum23   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum24   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum25   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum26   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum27   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum28   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum29   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum30   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum31   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum32   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum33   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum34   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum35   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum36   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum37   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum38   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum39   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum40   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum41   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum42   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum43   vss   vss vss vss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ennlux_dac
