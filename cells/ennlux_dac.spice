* ---------------------------------------------------------------------------
* ennlux_dac.spice : 6-bit trim DAC, written by gen_dac.py
* ---------------------------------------------------------------------------
* Unit sources of 1 uA (W/L = 1/5 against the 4/1 reference) are separate
* instances so that each draws its own mismatch. Bit k steers 2^k units to
* ioutp when dk is high, so a higher code pulls the positive side down.
* The outputs go to taps of the buffer's loads, so that the correction
* passes through the stages' gain as the offset does.
*
* The drivers run on dvdd/dvss; their p-substrate, like every unit's and
* switch's body, is avss.
*
* One more source of about 1.44 units is steered to ioutn while done is low
* and to avdd after it. It lifts the output by 0.72 LSB during the search: half
* an LSB, so the search rounds to the nearest code instead of truncating,
* and 0.22 LSB against the bias of the three-comparison rule, which keeps
* a bit only when all three read high and so decides 0.82 sigma above the
* trip point (channel noise about 0.27 LSB rms at the comparator).

.subckt ennlux_dac avdd avss dvdd dvss d0 d1 d2 d3 d4 d5 done ioutp ioutn vbn

* bit drivers
xinvn0  d0   dvss avss dvdd dvdd nb0 sky130_fd_sc_hd__inv_1
xinvp0  nb0  dvss avss dvdd dvdd pb0 sky130_fd_sc_hd__inv_1
xinvn1  d1   dvss avss dvdd dvdd nb1 sky130_fd_sc_hd__inv_1
xinvp1  nb1  dvss avss dvdd dvdd pb1 sky130_fd_sc_hd__inv_1
xinvn2  d2   dvss avss dvdd dvdd nb2 sky130_fd_sc_hd__inv_1
xinvp2  nb2  dvss avss dvdd dvdd pb2 sky130_fd_sc_hd__inv_1
xinvn3  d3   dvss avss dvdd dvdd nb3 sky130_fd_sc_hd__inv_1
xinvp3  nb3  dvss avss dvdd dvdd pb3 sky130_fd_sc_hd__inv_1
xinvn4  d4   dvss avss dvdd dvdd nb4 sky130_fd_sc_hd__inv_1
xinvp4  nb4  dvss avss dvdd dvdd pb4 sky130_fd_sc_hd__inv_1
xinvn5  d5   dvss avss dvdd dvdd nb5 sky130_fd_sc_hd__inv_1
xinvp5  nb5  dvss avss dvdd dvdd pb5 sky130_fd_sc_hd__inv_1
xinvnh  done  dvss avss dvdd dvdd nbh sky130_fd_sc_hd__inv_1
xinvph  nbh   dvss avss dvdd dvdd pbh sky130_fd_sc_hd__inv_1

* steering switches, sized with the group current
xswp0   ioutp pb0 unit0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswn0   ioutn nb0 unit0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp1   ioutp pb1 unit1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswn1   ioutn nb1 unit1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp2   ioutp pb2 unit2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswn2   ioutn nb2 unit2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswp3   ioutp pb3 unit3 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswn3   ioutn nb3 unit3 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswp4   ioutp pb4 unit4 avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswn4   ioutn nb4 unit4 avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswp5   ioutp pb5 unit5 avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswn5   ioutn nb5 unit5 avss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswhn   ioutn nbh  unith avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswhd   avdd  pbh  unith avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* unit sources, 1 uA each
xu0_0   unit0 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_0   unit1 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1   unit1 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_0   unit2 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_1   unit2 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2   unit2 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3   unit2 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_0   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_1   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7   unit3 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_0   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_1   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9   unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15  unit4 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_0   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_1   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_2   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_3   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_4   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_5   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_6   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_7   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_8   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_9   unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_10  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_11  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_12  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_13  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_14  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_15  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_16  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_17  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_18  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_19  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_20  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_21  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_22  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_23  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_24  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_25  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_26  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_27  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_28  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_29  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_30  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_31  unit5 vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58

* search shift, 0.72 LSB; 1.3 um wide because a 1 um unit loses width at its edges
xuh     unith vbn avss avss sky130_fd_pr__nfet_01v8 w=1.3  l=5    ad=0.377 as=0.377 pd=3.18 ps=3.18

* unit in the slot mirrored from bit 0
xdumh    avss  vbn avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies around the array
xdum0    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum1    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum2    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum3    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum4    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum5    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum6    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum7    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum8    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum9    avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum10   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum11   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum12   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum13   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum14   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum15   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum16   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum17   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum18   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum19   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum20   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum21   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum22   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum23   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum24   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum25   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum26   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum27   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum28   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum29   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum30   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum31   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum32   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum33   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum34   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum35   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum36   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum37   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum38   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum39   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum40   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum41   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum42   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
xdum43   avss  avss avss avss sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ennlux_dac
