.. Written by crossings/run.py (make crossings). Do not edit by hand.

Range crossings
===============

The shortest bench of each block was run once at each crossing of the
process, supply, temperature and passive ranges that the locked corners
do not visit. The trim rows hold two fixed-seed mismatch samples and the
other rows nominal devices. The netlists are those that
signoff/ennlux.toml names, so the core is the extracted layout.
This is a record, not a gate.

Run: make crossings, 2026-12-23, commit 9e070e8 with local changes.

The benches stand for the blocks below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
   * - spe
     - bias, followers, whole signal path
   * - loop
     - current buffer, regulation loops
   * - psrr
     - current buffer, supply rejection
   * - recovery
     - current buffer, large events
   * - cascade
     - core, bandwidth
   * - gain
     - core, gain against Vctrl
   * - trim
     - trim DAC, comparator and search, two mismatch samples
   * - hq
     - overflow sink and energy path, scintillation events
   * - hq_rest
     - overflow sink at rest, two mismatch samples

1 ff_low_hot_rclow
------------------

Crossing: ff, 1.71 V, 85 C, resistors and capacitors low.

Outcome: 2 of 36 rows missed: psrr, hq_anode.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 101.905
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 591.482
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 32.4276
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 0.000296565
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.23775
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 0.455256
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.04450487654381259
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 3.7625929644395497
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 60.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 66.8954
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 65.6211
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 591.482
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 1.94821
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 0.280132
     - mV
     - schematic
     - met on the schematic
   * - hq_linearity
     - 3.44939
     - %
     - schematic
     - met on the schematic
   * - hq_rising
     - 2.47764
     - mV
     - schematic
     - met on the schematic
   * - hq_anode
     - 236.985
     - mV
     - schematic
     - missed on the schematic
   * - hq_recovery
     - 0.463177
     - %
     - schematic
     - met on the schematic
   * - hq_recovery_shift
     - 0.0815666
     - mV
     - schematic
     - met on the schematic
   * - hq_rest
     - 0.0867375
     - uA
     - schematic
     - met on the schematic
   * - hq_rest
     - 0.0900973
     - uA
     - schematic
     - met on the schematic
   * - hq_gain
     - 0.334441
     - mV/pC
     - schematic
     - measured on the schematic
   * - hq_settle
     - 394.393
     - ns
     - schematic
     - measured on the schematic
   * - hq_power
     - 15.0227
     - mW
     - schematic
     - measured on the schematic
   * - hq_power_off
     - 14.2496
     - mW
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.0308037
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.00319787
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.0310546
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.00196401
     - mV
     - schematic
     - measured on the schematic
   * - trim_drift
     - 5.37255
     - mV
     - schematic
     - met on the schematic
   * - trim_drift
     - 0.82602
     - mV
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00286
     - 
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00213
     - 
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rclow: op_in_v=0.5134, op_rcg_drop_v=0.23437, op_out_cm_v=0.67423, peak_mv=101.91
   cascade ff_low_hot_rclow: op_rcg_drop_v=0.23437, op_stage1_source_v=0.61152, op_stage1_triode_vgs_v=1.1885, bw_mhz=591.48, gain_db=14.085
   gain ff_low_hot_rclow: span_db=32.428, min_step_db=0.00029656
   loop ff_low_hot_rclow: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.23232, drop_dummy_v=0.23232, rcg_offset_mv=5.6799e-10, supply_side_ma=2.1268, load_margin_signal_v=0.37116, load_margin_dummy_v=0.37116, pm_signal_deg=66.895, unity_signal_mhz=45.509, dc_gain_signal=66.122, pm_dummy_deg=65.621, unity_dummy_mhz=79.171, dc_gain_dummy=66.123, rin_ohm=5.5555
   psrr ff_low_hot_rclow: gain_max=1.9482, gain_max_mhz=44.668
   recovery ff_low_hot_rclow: shift_mv=0.28013, shift_signed_mv=0.28013, spe_peak_mv=82.916
   hq ff_low_hot_rclow: energy_50_mv=2.4992, energy_100_mv=5.0222, energy_150_mv=7.676, energy_200_mv=10.154, energy_300_mv=15.73, energy_1000_mv=55.184, energy_2000_mv=109.16, energy_3000_mv=160.09, gain_mv_pc=0.33444, intercept_mv=-0.23011, linearity_pct=3.4494, min_rise_mv=2.4776, anode_mv=236.99, anode_max_mv=236.99, reference_spe_mv=125.55, recovery_spe_mv=124.97, recovery_peak_pct=0.46318, recovery_shift_mv=0.081567, settle_ns=394.39, power_mw=15.023, power_off_mw=14.25, spe_on_mv=109.44, spe_off_mv=109.43


2 ff_low_hot_rchigh
-------------------

Crossing: ff, 1.71 V, 85 C, resistors and capacitors high.

Outcome: 3 of 36 rows missed: psrr, hq_linearity, hq_anode.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 284.695
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 441.616
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 38.086
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 0.00202214
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 0.652469
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 5.24967
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.03695071337904046
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 9.550749872130462
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 60.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 65.21
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 68.184
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 441.616
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 5.67992
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 1.21719
     - mV
     - schematic
     - met on the schematic
   * - hq_linearity
     - 5.00054
     - %
     - schematic
     - missed on the schematic
   * - hq_rising
     - 2.10532
     - mV
     - schematic
     - met on the schematic
   * - hq_anode
     - 193.815
     - mV
     - schematic
     - missed on the schematic
   * - hq_recovery
     - 0.998994
     - %
     - schematic
     - met on the schematic
   * - hq_recovery_shift
     - 3.15456
     - mV
     - schematic
     - met on the schematic
   * - hq_rest
     - 0.0869294
     - uA
     - schematic
     - met on the schematic
   * - hq_rest
     - 0.0904498
     - uA
     - schematic
     - met on the schematic
   * - hq_gain
     - 0.282356
     - mV/pC
     - schematic
     - measured on the schematic
   * - hq_settle
     - 466.526
     - ns
     - schematic
     - measured on the schematic
   * - hq_power
     - 14.9967
     - mW
     - schematic
     - measured on the schematic
   * - hq_power_off
     - 14.231
     - mW
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.077306
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.0174156
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.0783345
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.0155352
     - mV
     - schematic
     - measured on the schematic
   * - trim_drift
     - 1.38338
     - mV
     - schematic
     - met on the schematic
   * - trim_drift
     - 7.17197
     - mV
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00657
     - 
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00585
     - 
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rchigh: op_in_v=0.51339, op_rcg_drop_v=0.31197, op_out_cm_v=0.62201, peak_mv=284.69
   cascade ff_low_hot_rchigh: op_rcg_drop_v=0.31197, op_stage1_source_v=0.54564, op_stage1_triode_vgs_v=1.2544, bw_mhz=441.62, gain_db=21.512
   gain ff_low_hot_rchigh: span_db=38.086, min_step_db=0.0020221
   loop ff_low_hot_rchigh: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.30937, drop_dummy_v=0.30937, rcg_offset_mv=2.1227e-10, supply_side_ma=2.1268, load_margin_signal_v=0.37058, load_margin_dummy_v=0.37058, pm_signal_deg=65.21, unity_signal_mhz=42.674, dc_gain_signal=66.1, pm_dummy_deg=68.184, unity_dummy_mhz=67.036, dc_gain_dummy=66.1, rin_ohm=5.6313
   psrr ff_low_hot_rchigh: gain_max=5.6799, gain_max_mhz=44.668
   recovery ff_low_hot_rchigh: shift_mv=1.2172, shift_signed_mv=1.2172, spe_peak_mv=241.06
   hq ff_low_hot_rchigh: energy_50_mv=2.2287, energy_100_mv=4.4846, energy_150_mv=6.7176, energy_200_mv=8.8229, energy_300_mv=12.859, energy_1000_mv=47.206, energy_2000_mv=92.659, energy_3000_mv=134.48, gain_mv_pc=0.28236, intercept_mv=-0.050661, linearity_pct=5.0005, min_rise_mv=2.1053, anode_mv=193.81, anode_max_mv=193.81, reference_spe_mv=332.26, recovery_spe_mv=328.94, recovery_peak_pct=0.99899, recovery_shift_mv=3.1546, settle_ns=466.53, power_mw=14.997, power_off_mw=14.231, spe_on_mv=302.02, spe_off_mv=302


3 ss_high_cold_rclow
--------------------

Crossing: ss, 1.89 V, -20 C, resistors and capacitors low.

Outcome: 3 of 36 rows missed: psrr, hq_linearity, hq_anode.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 106.478
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 672.428
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 30.6531
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 9.4e-08
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.06004
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.59092
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.051374913897786735
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 3.3669384360944297
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 60.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 66.7522
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 65.3885
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 672.428
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 1.90322
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 0.766339
     - mV
     - schematic
     - met on the schematic
   * - hq_linearity
     - 13.9717
     - %
     - schematic
     - missed on the schematic
   * - hq_rising
     - 2.11717
     - mV
     - schematic
     - met on the schematic
   * - hq_anode
     - 273.252
     - mV
     - schematic
     - missed on the schematic
   * - hq_recovery
     - 0.468351
     - %
     - schematic
     - met on the schematic
   * - hq_recovery_shift
     - 0.958262
     - mV
     - schematic
     - met on the schematic
   * - hq_rest
     - 2.52403e-05
     - uA
     - schematic
     - met on the schematic
   * - hq_rest
     - 2.60345e-05
     - uA
     - schematic
     - met on the schematic
   * - hq_gain
     - 0.310812
     - mV/pC
     - schematic
     - measured on the schematic
   * - hq_settle
     - 378.738
     - ns
     - schematic
     - measured on the schematic
   * - hq_power
     - 16.991
     - mW
     - schematic
     - measured on the schematic
   * - hq_power_off
     - 16.0928
     - mW
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.0371058
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.000103101
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.0398758
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.00468291
     - mV
     - schematic
     - measured on the schematic
   * - trim_drift
     - 0.452155
     - mV
     - schematic
     - met on the schematic
   * - trim_drift
     - 2.32558
     - mV
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00248
     - 
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00181
     - 
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ss_high_cold_rclow: op_in_v=0.6082, op_rcg_drop_v=0.23864, op_out_cm_v=0.76848, peak_mv=106.48
   cascade ss_high_cold_rclow: op_rcg_drop_v=0.23864, op_stage1_source_v=0.69446, op_stage1_triode_vgs_v=1.1055, bw_mhz=672.43, gain_db=13.53
   gain ss_high_cold_rclow: span_db=30.653, min_step_db=9.4e-08
   loop ss_high_cold_rclow: vin_v=0.60821, vdum_v=0.60821, drop_signal_v=0.23783, drop_dummy_v=0.23783, rcg_offset_mv=2.84e-10, supply_side_ma=2.2129, load_margin_signal_v=0.39014, load_margin_dummy_v=0.39014, pm_signal_deg=66.752, unity_signal_mhz=64.083, dc_gain_signal=70.774, pm_dummy_deg=65.388, unity_dummy_mhz=99.671, dc_gain_dummy=70.775, rin_ohm=3.9386
   psrr ss_high_cold_rclow: gain_max=1.9032, gain_max_mhz=79.433
   recovery ss_high_cold_rclow: shift_mv=0.76634, shift_signed_mv=-0.76634, spe_peak_mv=114.47
   hq ss_high_cold_rclow: energy_50_mv=2.399, energy_100_mv=4.6521, energy_150_mv=7.3561, energy_200_mv=9.4732, energy_300_mv=12.928, energy_1000_mv=51.147, energy_2000_mv=108.91, energy_3000_mv=159.13, gain_mv_pc=0.31081, intercept_mv=-0.18508, linearity_pct=13.972, min_rise_mv=2.1172, anode_mv=273.25, anode_max_mv=273.25, reference_spe_mv=130.55, recovery_spe_mv=129.94, recovery_peak_pct=0.46835, recovery_shift_mv=0.95826, settle_ns=378.74, power_mw=16.991, power_off_mw=16.093, spe_on_mv=112.39, spe_off_mv=112.31


4 ff_high_cold_rchigh
---------------------

Crossing: ff, 1.89 V, -20 C, resistors and capacitors high.

Outcome: 3 of 36 rows missed: psrr, hq_linearity, hq_anode.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 367.081
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 466.336
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 40.1075
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 4.69e-07
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.35064
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 6.37504
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.03565197035403513
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 11.986591311961881
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 60.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 66.0307
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 67.9733
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 466.336
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 7.13429
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 3.33883
     - mV
     - schematic
     - met on the schematic
   * - hq_linearity
     - 10.2601
     - %
     - schematic
     - missed on the schematic
   * - hq_rising
     - 2.06289
     - mV
     - schematic
     - met on the schematic
   * - hq_anode
     - 206.938
     - mV
     - schematic
     - missed on the schematic
   * - hq_recovery
     - 0.885857
     - %
     - schematic
     - met on the schematic
   * - hq_recovery_shift
     - 1.64896
     - mV
     - schematic
     - met on the schematic
   * - hq_rest
     - 3.69283e-05
     - uA
     - schematic
     - met on the schematic
   * - hq_rest
     - 3.92045e-05
     - uA
     - schematic
     - met on the schematic
   * - hq_gain
     - 0.289899
     - mV/pC
     - schematic
     - measured on the schematic
   * - hq_settle
     - 457.492
     - ns
     - schematic
     - measured on the schematic
   * - hq_power
     - 16.6706
     - mW
     - schematic
     - measured on the schematic
   * - hq_power_off
     - 15.8043
     - mW
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.162803
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle_trimmed
     - 0.0136047
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.168207
     - mV
     - schematic
     - measured on the schematic
   * - hq_toggle
     - 0.00413106
     - mV
     - schematic
     - measured on the schematic
   * - trim_drift
     - 1.68232
     - mV
     - schematic
     - met on the schematic
   * - trim_drift
     - 5.90141
     - mV
     - schematic
     - met on the schematic
   * - search_noise
     - 1.01178
     - 
     - schematic
     - met on the schematic
   * - search_noise
     - 1.00948
     - 
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_high_cold_rchigh: op_in_v=0.56285, op_rcg_drop_v=0.30599, op_out_cm_v=0.74727, peak_mv=367.08
   cascade ff_high_cold_rchigh: op_rcg_drop_v=0.30599, op_stage1_source_v=0.6713, op_stage1_triode_vgs_v=1.1287, bw_mhz=466.34, gain_db=24.382
   gain ff_high_cold_rchigh: span_db=40.108, min_step_db=4.69e-07
   loop ff_high_cold_rchigh: vin_v=0.56286, vdum_v=0.56286, drop_signal_v=0.30341, drop_dummy_v=0.30341, rcg_offset_mv=5.0959e-10, supply_side_ma=2.1482, load_margin_signal_v=0.49051, load_margin_dummy_v=0.49051, pm_signal_deg=66.031, unity_signal_mhz=58.547, dc_gain_signal=71.679, pm_dummy_deg=67.973, unity_dummy_mhz=83.047, dc_gain_dummy=71.679, rin_ohm=4.0938
   psrr ff_high_cold_rchigh: gain_max=7.1343, gain_max_mhz=63.096
   recovery ff_high_cold_rchigh: shift_mv=3.3388, shift_signed_mv=-3.3388, spe_peak_mv=379.82
   hq ff_high_cold_rchigh: energy_50_mv=2.2458, energy_100_mv=4.5016, energy_150_mv=6.7905, energy_200_mv=8.8534, energy_300_mv=12.502, energy_1000_mv=48.309, energy_2000_mv=97.798, energy_3000_mv=144.83, gain_mv_pc=0.2899, intercept_mv=-0.13059, linearity_pct=10.26, min_rise_mv=2.0629, anode_mv=206.94, anode_max_mv=206.94, reference_spe_mv=392.29, recovery_spe_mv=388.81, recovery_peak_pct=0.88586, recovery_shift_mv=1.649, settle_ns=457.49, power_mw=16.671, power_off_mw=15.804, spe_on_mv=375.84, spe_off_mv=375.78
