Design review
=============

The plan was reviewed twice before design work, by reading the requirements
and the plan and working concrete cases through them by hand. Findings R1 to
R9 come from the first review and C1 to C4 from the second. Each row gives
the failing case, its severity, the fix taken into the design and the bench
or run that covers it. Results are from the sign-off run of the schematic at
the four corners (tt, ss_cold, ss_hot, ff_hot), with 12 mismatch samples a
corner on the trim rows, unless another run is named.

1. Findings
-----------

The findings and their state are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - R1
     - Vctrl is absolute while the triode's source follows vdd, so the
       triode's overdrive at 1.8 V falls at ff_hot and the span shrinks
       to 20 dB.
     - high
     - The triode (W = 20 um, L = 0.15 um) is fully on at 1.8 V at ff_hot
       and off at 0.8 V, and the span is set by rpar.
     - gain bench, every corner (gain_span, gain_monotonic); spe operating
       point prints the triode's Vgs
     - Span 31.2 dB (ff_hot) to 41.0 dB. The gain is flat within 0.01 dB
       below about 1.0 V, where the triode is off by design, so the smallest
       step is a few microdecibels and positive.
   * - R2
     - The offset budget used a chain gain of 10 where the plan gave 13.5,
       so sigma over the half-range reached 0.30.
     - high
     - Gain from stage 1's input to the outputs is about 20 dB at tt
       (7.3 dB a stage, followers 0.87). Input-referred sigma is held near
       3 mV with large pairs and wide loads.
     - trim bench, 12 samples a corner (trim_range, untrimmed_offset)
     - Cascade gain 20.2 dB at tt. Sigma over half-range 0.13 at tt and
       0.17 at ss_cold.
   * - R3
     - A dark pulse during the search flips a decision that is never
       revisited.
     - high
     - A bit is kept only when three comparisons 60 ns apart all read high.
     - channel bench with dark pulses on the MSB's and the LSB's last
       comparison (dark_search, function); logic bench cases are still to
       come
     - Met at every corner. A hand-run logic that keeps a bit on one
       comparison failed dark_search by 8 LSB at tt.
   * - R4
     - A PMOS-input StrongARM resets low, which would set both sides of a
       NAND latch.
     - high
     - NOR SR latch of kit nor2_1 cells.
     - trim bench over samples of both offset signs (search_code)
     - Code error 1 LSB or less in every sample.
   * - R5
     - The search could start before the sensor's 307 pF had charged.
     - high
     - rst_n is released 3 us after vdd is valid and the logic waits 32
       clocks.
     - channel bench: supply ramp, then release (anode_drift_mv)
     - The anode moves by microvolts between the release and the end of the
       run at every corner. A scratch deck showed settling 2.0 us after the
       ramp at ss_hot.
   * - R6
     - Stage 1's input common mode (vdd less ICG RT) left the tails too little
       headroom at ss_hot.
     - medium
     - ICG RT is held at 0.35 V or less at ss_hot, with Rin kept low by a
       loop gain near 35.
     - operating-point prints of the spe, cascade and loop benches
     - ICG RT 0.32 V at ss_hot. Stage 1 sources at 0.48 V (ss_cold) or more.
   * - R7
     - Codes 0 and 63 clip stage 3 at ss_cold, which compresses a range read
       from them.
     - medium
     - The half-range is read from codes 16 and 47 and scaled by 31.5/15.5.
     - trim bench at ss_cold (trim_range)
     - Half-range 327 to 364 mV at ss_cold. In sample 1 there, codes 0 and
       63 give 297 mV against 327 mV from codes 16 and 47, so the ends clip
       by about 9 %.
   * - R8
     - Four 700 MHz poles cannot give the 300 MHz stretch.
     - medium
     - Each pole is budgeted at 950 MHz or more at tt. The stage loads are
       715 ohm.
     - cascade bench, every corner (cascade_bw, cascade_bw_stretch)
     - 599 MHz at ss_hot, 709 MHz at tt.
   * - R9
     - Without a noise budget the ratio of SPE peak to noise was near 8.
     - medium
     - Both halves of the regulation amplifier are input devices, at about
       1.3 mA, with a filtered bias of the buffer's own.
     - noise bench, every corner (spe_snr_stretch), estimated from .noise
     - 27.7 at tt, 22.6 at ss_cold.
   * - C1
     - Channel noise of several LSB rms at the comparator makes the
       three-comparison rule settle off the trip point. Transients are
       noiseless, so the trim rows cannot show it.
     - high
     - Output noise lowered as in R9, an RC filter of about 15 ns at the
       comparator's inputs, and 10 clocks a bit with the first firing 60 ns
       after each trial code (60 clocks in all).
     - noise bench spectrum integrated through the filter; trim bench for
       the timing (search_clocks, search_code)
     - Noise at the comparator estimated at 1.9 mV rms at tt and 3.5 mV at
       ss_cold (about 0.3 LSB), a bias near 0.25 LSB. A search with seeded
       noise in the transient has not been run.
   * - C2
     - A search at Vctrl below 1.8 V corrects only part of the offset seen at
       maximum gain.
     - medium
     - Vctrl must be 1.8 V from the release of rst_n until done, and a
       stored code must come from such a search. This is a condition of the
       port table and the sequence.
     - trim and channel benches search at 1.8 V
     - Stated in the README's port table.
   * - C3
     - With no mismatch the best code is mid-scale, so a wrongly kept bit
       costs 1 LSB and the dark-pulse case cannot fail.
     - medium
     - The channel bench draws 3 uA from the input (about -45 mV at the
       outputs at tt, half the filtered pulse), and compares the code with a
       second search without pulses in the same transient.
     - channel bench, every corner (dark_search)
     - Met at every corner. See R3 for the hand-run mutation.
   * - C4
     - The peak and bandwidth rows judge schematics, so a drawn core that
       adds 15 fF a node would pass unseen.
     - medium
     - A configuration of kind analog for ennlux_core is to run the spe and
       cascade benches on the extracted core at every corner, held to 40 mV
       and 200 MHz.
     - not built yet (pending: core-extracted)
     - Open.
