.. Written by crossings/run.py (make crossings). Do not edit by hand.

Range crossings
===============

The shortest bench of each block was run once at each crossing of the
process, supply, temperature and passive ranges that the locked corners
do not visit. The trim rows hold two fixed-seed mismatch samples and the
other rows nominal devices. The netlists are those that
signoff/ennlux.toml names, so the core is the extracted layout.
This is a record, not a gate.

Run: make crossings, 2026-12-22, commit 956e5fb.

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

1 ff_low_hot_rclow
------------------

Crossing: ff, 1.71 V, 85 C, resistors and capacitors low.

Outcome: 1 of 17 rows missed: psrr.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 105.602
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 550.627
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 32.4692
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 0.000330398
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.67731
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 2.13604
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.14611548460421642
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 18.21695158740342
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 0.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 1.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 66.8965
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 65.6216
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 550.627
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 2.1739
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 0.850784
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rclow: op_in_v=0.51338, op_rcg_drop_v=0.23253, op_out_cm_v=0.67499, peak_mv=105.6
   cascade ff_low_hot_rclow: op_rcg_drop_v=0.23253, op_stage1_source_v=0.61338, op_stage1_triode_vgs_v=1.1866, bw_mhz=550.63, gain_db=14.119
   gain ff_low_hot_rclow: span_db=32.469, min_step_db=0.0003304
   loop ff_low_hot_rclow: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.23253, drop_dummy_v=0.23253, rcg_offset_mv=1.3232e-09, supply_side_ma=2.1268, load_margin_signal_v=0.37115, load_margin_dummy_v=0.37115, pm_signal_deg=66.897, unity_signal_mhz=45.507, dc_gain_signal=66.122, pm_dummy_deg=65.622, unity_dummy_mhz=79.17, dc_gain_dummy=66.122, rin_ohm=5.5556
   psrr ff_low_hot_rclow: gain_max=2.1739, gain_max_mhz=44.668
   recovery ff_low_hot_rclow: shift_mv=0.85078, shift_signed_mv=-0.85078, spe_peak_mv=85.84


2 ff_low_hot_rchigh
-------------------

Crossing: ff, 1.71 V, 85 C, resistors and capacitors high.

Outcome: 1 of 17 rows missed: psrr.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 292.635
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 408.369
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 38.1259
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 0.00230353
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.52278
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 5.16894
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.13192972049208623
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 37.232424720665186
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
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 65.2132
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 68.1847
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 408.369
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 6.40011
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 2.60682
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rchigh: op_in_v=0.51337, op_rcg_drop_v=0.31012, op_out_cm_v=0.62276, peak_mv=292.63
   cascade ff_low_hot_rchigh: op_rcg_drop_v=0.31012, op_stage1_source_v=0.54735, op_stage1_triode_vgs_v=1.2527, bw_mhz=408.37, gain_db=21.545
   gain ff_low_hot_rchigh: span_db=38.126, min_step_db=0.0023035
   loop ff_low_hot_rchigh: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.31012, drop_dummy_v=0.31012, rcg_offset_mv=1.1688e-09, supply_side_ma=2.1268, load_margin_signal_v=0.37057, load_margin_dummy_v=0.37057, pm_signal_deg=65.213, unity_signal_mhz=42.668, dc_gain_signal=66.1, pm_dummy_deg=68.185, unity_dummy_mhz=67.033, dc_gain_dummy=66.1, rin_ohm=5.6318
   psrr ff_low_hot_rchigh: gain_max=6.4001, gain_max_mhz=44.668
   recovery ff_low_hot_rchigh: shift_mv=2.6068, shift_signed_mv=2.6068, spe_peak_mv=247.42


3 ss_high_cold_rclow
--------------------

Crossing: ss, 1.89 V, -20 C, resistors and capacitors low.

Outcome: 1 of 17 rows missed: psrr.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 111.803
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 626.734
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 30.8293
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 1.03e-07
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.51539
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.1442
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.16295353554189917
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 15.989402592106122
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
     - 66.7525
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 65.389
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 626.734
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 2.1289
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 1.59538
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ss_high_cold_rclow: op_in_v=0.60819, op_rcg_drop_v=0.2375, op_out_cm_v=0.76927, peak_mv=111.8
   cascade ss_high_cold_rclow: op_rcg_drop_v=0.2375, op_stage1_source_v=0.6959, op_stage1_triode_vgs_v=1.1041, bw_mhz=626.73, gain_db=13.699
   gain ss_high_cold_rclow: span_db=30.829, min_step_db=1.03e-07
   loop ss_high_cold_rclow: vin_v=0.60821, vdum_v=0.60821, drop_signal_v=0.2375, drop_dummy_v=0.2375, rcg_offset_mv=-1.2257e-10, supply_side_ma=2.2129, load_margin_signal_v=0.39015, load_margin_dummy_v=0.39015, pm_signal_deg=66.752, unity_signal_mhz=64.088, dc_gain_signal=70.775, pm_dummy_deg=65.389, unity_dummy_mhz=99.673, dc_gain_dummy=70.775, rin_ohm=3.9384
   psrr ss_high_cold_rclow: gain_max=2.1289, gain_max_mhz=70.795
   recovery ss_high_cold_rclow: shift_mv=1.5954, shift_signed_mv=-1.5954, spe_peak_mv=119.79


4 ff_high_cold_rchigh
---------------------

Crossing: ff, 1.89 V, -20 C, resistors and capacitors high.

Outcome: 2 of 17 rows missed: gain_monotonic, psrr.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 373.385
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 431.1
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 40.2227
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - -1.7325e-05
     - dB
     - schematic
     - missed on the schematic
   * - trim_offset
     - 4.15803
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.52415
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.14356049567175502
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 46.56623423232761
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 1.0
     - LSB
     - schematic
     - met on the schematic
   * - search_code
     - 1.0
     - LSB
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - search_clocks
     - 50.0
     - clocks
     - schematic
     - met on the schematic
   * - loop_signal
     - 66.0346
     - deg
     - schematic
     - met on the schematic
   * - loop_dummy
     - 67.9744
     - deg
     - schematic
     - met on the schematic
   * - cascade_bw_stretch
     - 431.1
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 8.21037
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 2.51185
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_high_cold_rchigh: op_in_v=0.56284, op_rcg_drop_v=0.30348, op_out_cm_v=0.74804, peak_mv=373.38
   cascade ff_high_cold_rchigh: op_rcg_drop_v=0.30348, op_stage1_source_v=0.67369, op_stage1_triode_vgs_v=1.1263, bw_mhz=431.1, gain_db=24.486
   gain ff_high_cold_rchigh: span_db=40.223, min_step_db=-1.7325e-05
   loop ff_high_cold_rchigh: vin_v=0.56286, vdum_v=0.56286, drop_signal_v=0.30348, drop_dummy_v=0.30348, rcg_offset_mv=-2.2471e-10, supply_side_ma=2.1482, load_margin_signal_v=0.49051, load_margin_dummy_v=0.49051, pm_signal_deg=66.035, unity_signal_mhz=58.547, dc_gain_signal=71.678, pm_dummy_deg=67.974, unity_dummy_mhz=83.046, dc_gain_dummy=71.679, rin_ohm=4.0938
   psrr ff_high_cold_rchigh: gain_max=8.2104, gain_max_mhz=63.096
   recovery ff_high_cold_rchigh: shift_mv=2.5118, shift_signed_mv=2.5118, spe_peak_mv=378.91
