.. Written by crossings/run.py (make crossings). Do not edit by hand.

Range crossings
===============

The shortest bench of each block was run once at each crossing of the
process, supply, temperature and passive ranges that the locked corners
do not visit. The trim rows hold two fixed-seed mismatch samples and the
other rows nominal devices. The netlists are those that
signoff/ennlux.toml names, so the core is the extracted layout.
This is a record, not a gate.

Run: make crossings, 2026-12-22, commit 9019c14.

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

The run failed (signoff sim exit 1, 17 rows read).
Its log is build/crossings/ff_low_hot_rclow/sim.log.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 105.595
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 550.628
     - MHz
     - schematic
     - met on the schematic
   * - gain_span
     - 32.4692
     - dB
     - schematic
     - met on the schematic
   * - gain_monotonic
     - 0.000330309
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 4.26492
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 1.53507
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.1461280003942434
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 18.217764760201785
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 1.0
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
     - 550.628
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 2.17386
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 0.851674
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rclow: op_in_v=0.51338, op_rcg_drop_v=0.23253, op_out_cm_v=0.675, peak_mv=105.59
   cascade ff_low_hot_rclow: op_rcg_drop_v=0.23253, op_stage1_source_v=0.61338, op_stage1_triode_vgs_v=1.1866, bw_mhz=550.63, gain_db=14.119
   gain ff_low_hot_rclow: span_db=32.469, min_step_db=0.00033031
   loop ff_low_hot_rclow: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.23253, drop_dummy_v=0.23253, rcg_offset_mv=1.3232e-09, supply_side_ma=2.1268, load_margin_signal_v=0.37115, load_margin_dummy_v=0.37115, pm_signal_deg=66.897, unity_signal_mhz=45.507, dc_gain_signal=66.122, pm_dummy_deg=65.622, unity_dummy_mhz=79.17, dc_gain_dummy=66.122, rin_ohm=5.5556
   psrr ff_low_hot_rclow: gain_max=2.1739, gain_max_mhz=44.668
   recovery ff_low_hot_rclow: shift_mv=0.85167, shift_signed_mv=-0.85167, spe_peak_mv=85.836


2 ff_low_hot_rchigh
-------------------

Crossing: ff, 1.71 V, 85 C, resistors and capacitors high.

The run failed (signoff sim exit 1, 17 rows read).
Its log is build/crossings/ff_low_hot_rchigh/sim.log.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 292.628
     - mV
     - schematic
     - met on the schematic
   * - cascade_bw
     - 408.37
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
     - 1.52218
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.52517
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.13194301409957254
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 37.23072766439034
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
     - 408.37
     - MHz
     - schematic
     - met on the schematic
   * - psrr
     - 6.40004
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 2.60741
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_low_hot_rchigh: op_in_v=0.51337, op_rcg_drop_v=0.31012, op_out_cm_v=0.62276, peak_mv=292.63
   cascade ff_low_hot_rchigh: op_rcg_drop_v=0.31012, op_stage1_source_v=0.54735, op_stage1_triode_vgs_v=1.2527, bw_mhz=408.37, gain_db=21.545
   gain ff_low_hot_rchigh: span_db=38.126, min_step_db=0.0023035
   loop ff_low_hot_rchigh: vin_v=0.51341, vdum_v=0.51341, drop_signal_v=0.31012, drop_dummy_v=0.31012, rcg_offset_mv=1.1688e-09, supply_side_ma=2.1268, load_margin_signal_v=0.37057, load_margin_dummy_v=0.37057, pm_signal_deg=65.213, unity_signal_mhz=42.668, dc_gain_signal=66.1, pm_dummy_deg=68.185, unity_dummy_mhz=67.033, dc_gain_dummy=66.1, rin_ohm=5.6318
   psrr ff_low_hot_rchigh: gain_max=6.4, gain_max_mhz=44.668
   recovery ff_low_hot_rchigh: shift_mv=2.6074, shift_signed_mv=2.6074, spe_peak_mv=247.42


3 ss_high_cold_rclow
--------------------

Crossing: ss, 1.89 V, -20 C, resistors and capacitors low.

The run failed (signoff sim exit 1, 17 rows read).
Its log is build/crossings/ss_high_cold_rclow/sim.log.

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
     - 4.79387
     - mV
     - schematic
     - missed on the schematic
   * - trim_offset
     - 27.3472
     - mV
     - schematic
     - missed on the schematic
   * - trim_range
     - 0.16295516188749593
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 15.990272333446983
     - mV
     - schematic
     - measured on the schematic
   * - search_code
     - 18.0
     - LSB
     - schematic
     - missed on the schematic
   * - search_code
     - 25.0
     - LSB
     - schematic
     - missed on the schematic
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
     - 2.12888
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 1.59522
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ss_high_cold_rclow: op_in_v=0.60819, op_rcg_drop_v=0.2375, op_out_cm_v=0.76926, peak_mv=111.8
   cascade ss_high_cold_rclow: op_rcg_drop_v=0.2375, op_stage1_source_v=0.6959, op_stage1_triode_vgs_v=1.1041, bw_mhz=626.73, gain_db=13.699
   gain ss_high_cold_rclow: span_db=30.829, min_step_db=1.03e-07
   loop ss_high_cold_rclow: vin_v=0.60821, vdum_v=0.60821, drop_signal_v=0.2375, drop_dummy_v=0.2375, rcg_offset_mv=-1.2257e-10, supply_side_ma=2.2129, load_margin_signal_v=0.39015, load_margin_dummy_v=0.39015, pm_signal_deg=66.752, unity_signal_mhz=64.088, dc_gain_signal=70.775, pm_dummy_deg=65.389, unity_dummy_mhz=99.673, dc_gain_dummy=70.775, rin_ohm=3.9384
   psrr ss_high_cold_rclow: gain_max=2.1289, gain_max_mhz=70.795
   recovery ss_high_cold_rclow: shift_mv=1.5952, shift_signed_mv=-1.5952, spe_peak_mv=119.79


4 ff_high_cold_rchigh
---------------------

Crossing: ff, 1.89 V, -20 C, resistors and capacitors high.

The run failed (signoff sim exit 1, 17 rows read).
Its log is build/crossings/ff_high_cold_rchigh/sim.log.

The rows judged at this crossing follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Unit
     - Netlist
     - Status
   * - spe_peak
     - 373.379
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
     - 5.27e-07
     - dB
     - schematic
     - met on the schematic
   * - trim_offset
     - 4.15888
     - mV
     - schematic
     - met on the schematic
   * - trim_offset
     - 3.52508
     - mV
     - schematic
     - met on the schematic
   * - trim_range
     - 0.1435633240988798
     - 
     - schematic
     - met on the schematic
   * - untrimmed_offset
     - 46.56807270995869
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
     - 8.21057
     - 
     - schematic
     - missed on the schematic
   * - recovery
     - 2.51199
     - mV
     - schematic
     - met on the schematic

The benches printed these figures.

::

   spe ff_high_cold_rchigh: op_in_v=0.56284, op_rcg_drop_v=0.30348, op_out_cm_v=0.74805, peak_mv=373.38
   cascade ff_high_cold_rchigh: op_rcg_drop_v=0.30348, op_stage1_source_v=0.67369, op_stage1_triode_vgs_v=1.1263, bw_mhz=431.1, gain_db=24.486
   gain ff_high_cold_rchigh: span_db=40.223, min_step_db=5.27e-07
   loop ff_high_cold_rchigh: vin_v=0.56286, vdum_v=0.56286, drop_signal_v=0.30348, drop_dummy_v=0.30348, rcg_offset_mv=-2.2471e-10, supply_side_ma=2.1482, load_margin_signal_v=0.49051, load_margin_dummy_v=0.49051, pm_signal_deg=66.035, unity_signal_mhz=58.547, dc_gain_signal=71.678, pm_dummy_deg=67.974, unity_dummy_mhz=83.046, dc_gain_dummy=71.679, rin_ohm=4.0938
   psrr ff_high_cold_rchigh: gain_max=8.2106, gain_max_mhz=63.096
   recovery ff_high_cold_rchigh: shift_mv=2.512, shift_signed_mv=2.512, spe_peak_mv=378.9
