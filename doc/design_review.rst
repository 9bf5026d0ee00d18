Design review
=============

The plan was reviewed twice before design work, by reading the requirements
and the plan and working concrete cases through them by hand. Findings R1 to
R9 come from the first review and C1 to C4 from the second. The first whole
channel was then reviewed as built, with hand cases, a behavioural Monte
Carlo of the search and simulations of the schematic, which gave D1 to D4.
The finished channel was reviewed once more, with the core's extraction and
decks of the reviewer's own, which gave E1 to E5. The channel with split
supplies was reviewed again, which gave F1 to F5, and the plan of the
second input range was reviewed by hand cases and a behavioural model of
the anode and the energy load before design, which gave G1 to G5. Each row gives the failing
case, its severity, the fix taken into the design and the bench or run that
covers it. Results of R1 to D4 are from the CI run of commit 03932e8, before
the split supplies and the trim taps, and results of E1 to E4 from the CI
run of commit 8f3ceeb, and results of E5 to G5 from the CI run of commit
5961208 (README, section 1): the four corners (tt, ss_cold,
ss_hot, ff_hot), 12 mismatch samples a corner on the trim rows, and the core
simulated from its extracted layout, unless another run is named.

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
     - gain bench, every corner (gain_span, gain_monotonic); cascade
       operating point prints the triode's Vgs
     - Span 30.7 dB (ff_hot) to 39.3 dB. The gain is flat within 0.01 dB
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
     - Cascade gain 18.6 dB at tt on the extracted core. Sigma over
       half-range 0.135 at tt and 0.158 at ss_cold.
   * - R3
     - A dark pulse during the search flips a decision that is never
       revisited.
     - high
     - A bit is kept only when three comparisons 60 ns apart all read high.
     - channel bench with dark pulses on the MSB's and the LSB's last
       comparison (dark_search, function); logic bench with a dark pulse on
       one comparison of a bit and on all three of the MSB's (logic_bench)
     - Met at every corner, and no logic bench check failed. The planted
       fault logic_last_comparison, which keeps a bit on its last
       comparison alone, fails logic_bench.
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
     - The anode moves by 7 to 12 uV between the release and the end of
       the run at every corner. A scratch deck of the first buffer showed
       settling 2.0 us after the ramp at ss_hot.
   * - R6
     - Stage 1's input common mode (vdd less ICG RT) left the tails too little
       headroom at ss_hot.
     - medium
     - ICG RT is held at 0.35 V or less at ss_hot, with Rin kept low by a
       loop gain near 35.
     - operating-point prints of the spe, cascade and loop benches
     - ICG RT 0.32 V at ss_hot. Stage 1 sources at 0.47 V (ss_cold) or
       more (cascade bench).
   * - R7
     - Codes 0 and 63 clip stage 3 at ss_cold, which compresses a range read
       from them.
     - medium
     - The half-range is read from codes 16 and 47 and scaled by 31.5/15.5.
     - trim bench at ss_cold (trim_range)
     - Half-range 271 to 312 mV at ss_cold. In sample 1 there, codes 0 and
       63 give 256 mV against 280 mV from codes 16 and 47, so the ends clip
       by about 9 %.
   * - R8
     - Four 700 MHz poles cannot give the 300 MHz stretch.
     - medium
     - Each pole is budgeted at 950 MHz or more at tt. The stage loads are
       715 ohm.
     - cascade bench, every corner (cascade_bw, cascade_bw_stretch)
     - 424 MHz at ss_hot, 497 MHz at tt, on the extracted core with the
       repaired buffer, whose wider common gate loads sigp.
   * - R9
     - Without a noise budget the ratio of SPE peak to noise was near 8.
     - medium
     - Both halves of the regulation amplifier are input devices, at about
       1.3 mA, with a filtered bias of the buffer's own.
     - noise bench, every corner (spe_snr_stretch), estimated from .noise
     - 27.0 at tt, 24.0 at ff_hot (worst), with the buffer of D1.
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
     - The trim bench now searches with seeded noise sized from .noise at
       the comparator (about 1 to 2.5 mV rms, at most 0.3 LSB). Code error
       1 LSB or less in every sample (D3).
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
     - The core is drawn, checked by signoff/core.toml, and listed with
       its layout in signoff/ennlux.toml, so every bench simulates the
       extracted core.
     - spe, cascade and every other bench, every corner; core_bw on the
       core alone
     - spe_peak 90.4 mV (ff_hot), cascade_bw 424 MHz (ss_hot), core_bw
       526 MHz (ss_hot). Gain fell 1.7 dB at first, from the model's
       finger-width bins (design failure 6.1).
   * - D1
     - The signal side's amplifier PMOS followed the anode while the
       dummy's followed vdd, so supply ripple reached the output at
       313 V/V at tt and 694 V/V at ss_cold.
     - high
     - Both amplifiers on PMOS loads whose gate bias is held to vdd, no
       coupling to the anode, no filter on either side, low-gm loads and
       2.6 mA in the signal amplifier to keep the noise.
     - psrr bench, every corner (project row psrr, at most 0.1); noise
       bench (SPE over noise at least 20)
     - 4.1 V/V at tt, 10.7 V/V at ss_cold. Unmet and pending after three
       recorded attempts (design failure 3.6), limited by the loads'
       output conductance. SPE over noise 24.0 or more.
   * - D2
     - A dark pulse at realistic rates corrupts a decision in about 0.7 %
       of searches at 5 Mcps and 27 % at 20 Mcps.
     - high
     - The sequence keeps the sensor below breakdown until done. The
       three-comparison rule stays for the odd pulse.
     - dark bench, every corner: a seeded 5 Mcps Poisson train during a
       search, and three pulses on the three MSB comparisons (printed
       stretch rows)
     - Poisson train 0 LSB at every corner. The burst moved the code by 5
       to 8 LSB, the failure the sequence avoids.
   * - D3
     - The search truncates, so it spends the 1 LSB allowance before any
       noise; at ss_cold a searched point differed from the swept trip point
       by 4.5 mV.
     - medium
     - One more DAC source lifts the outputs by 0.72 LSB while done is low
       (half an LSB to round, 0.22 LSB against the three-comparison bias).
       The 4.5 mV was the bench reading forced codes in the comparator's
       kickback, now read clear of any firing.
     - trim bench with seeded noise, 12 samples a corner (search_code,
       trim_offset)
     - Code error 1 LSB or less in every sample, trim_offset 9.63 mV
       worst (ss_hot).
   * - D4
     - 100 photoelectrons left the baseline 50 mV high 200 ns later,
       stored on the coupled PMOS gates.
     - medium
     - The coupling is removed by D1's repair. No clamp was needed.
     - recovery bench, every corner (project row recovery, at most 5 mV)
     - 0.19 to 1.39 mV.

   * - E1
     - The anode is held against chip ground, so ground bounce against
       the sensor's return becomes signal through its 307 pF. With 1 nH
       and 0.1 ohm in each supply pin and the clock running after done,
       the spur was 30 mV pk-pk with the sensor on board ground.
     - high
     - Split supplies (avdd/avss for the analog blocks, dvdd/dvss for the
       logic, clock cells, comparator and DAC drivers), the clock gated at
       its pin once done is high, and the sensor's decoupling returned to
       avss (datasheet, section 5.3).
     - ground bench, every corner (project row clock_spur, at most 1 mV
       pk-pk); since F3 the bench returns the sensor on the board side of
       avss
     - At commit 8f3ceeb clock_spur was 0.051 to 0.130 mV with the sensor
       on the die side of avss. The bench of F3 replaces it.
   * - E2
     - A code searched at -20 C left the offset at 85 C about 12 % of the
       untrimmed offset away (17 mV for a 3-sigma part), because the DAC's
       correction did not follow the first stage's gm.
     - high
     - The DAC feeds taps at 0.18 of the buffer's loads, ahead of the
       first stage, so the correction sees the offsets' gain.
     - trim bench reads its searched code at the other end of -20 to
       85 C on the same sample, 12 samples a corner (project row
       trim_drift, at most 20 mV)
     - trim_drift 11.6 mV worst (ss_hot, read at -20 C), 9.6 mV at tt.
       trim_offset 8.70 mV, search_code 1 LSB and trim_range 0.149 still
       hold.
   * - E3
     - The layout's links were drawn at different offsets, and the
       extraction gave s1p 33.1 against s1n 37.0 fF and srcp 39.7 against
       srcn 44.9 fF while the datasheet called them equal.
     - low
     - Tracks reordered so that each net of a pair has the same
       neighbours, and the DAC's tracks moved off the links (Design
       failures, 6.6).
     - symmetry bench of signoff/core.toml (project row core_symmetry,
       at most 2 fF), datasheet section 6
     - Largest difference 1.0 fF (trimp against trimn), 0.66 fF on the
       signal path. Stage 1's links 22.13 against 22.69 fF, its tail
       sources 42.42 against 42.92 fF.
   * - E4
     - The trim bench's seeded noise measured 12 to 18 % below its
       .noise target.
     - low
     - The sequence is drawn in the bench script and scaled through the
       .noise gain to its target in the quiet and search windows.
     - trim bench prints injected against target for every sample
       (project row search_noise, 0.9 to 1.1)
     - Injected over target 1.000 to 1.010 in all 48 samples.

   * - E5
     - 3000 microcells fired at once cut the common gate off, lifted the
       anode 1.89 V and left the channel blind for 3.1 us.
     - high
     - Second input range: an overflow sink from the anode to avss,
       turned on as gsig falls below gdum, with cascoded 1/31 slices of
       both common gates and of the sink into two energy loads of 200 ns
       and their followers (datasheet, section 5.4).
     - hq bench, every corner (project rows hq_linearity, hq_rising,
       hq_anode, hq_recovery, hq_recovery_shift), hq_rest and hq_loop
     - The SPE 500 ns after the event is within 1 % of the one at
       rest and the baseline within 2.2 mV. The anode still rises
       210 to 416 mV, and hq_anode, hq_linearity and hq_loop stay open
       (signoff/pending).

   * - F1
     - CI took 45 minutes and 18,700 s of user time, two thirds of it the
       trim bench's forced codes and trip sweep.
     - medium
     - Forced codes read as operating points on the same sample, the trip
       point found by bisection over eight firings, one ground bench
       started from a loaded code, the hq events as short runs on the
       static channel.
     - .ci/run on a fresh clone, README section 1
     - 23 min 36 s on 8 cores, 10,109 s of user plus system time.

   * - F2
     - The ground benches held 1 nF across each rail pair that no cell
       contains.
     - medium
     - The bench holds no die-side decoupling. The channel needs none for
       the spur rows, so no decoupling cell was added.
     - ground bench, every corner (clock_spur, clock_spur_load)
     - See F3.

   * - F3
     - clock_spur was read with the sensor returned to the die side of
       avss and with load low. Load held high after done passed 72 clock
       edges and 0.80 mV at ss_cold, with the 1 nF still in.
     - medium
     - One ground bench with 1 nH and 0.1 ohm in every supply pin and in
       the anode pin, the sensor returned on the board side of avss, the
       clock running at its pin. The pin gate now passes exactly the edge
       that takes a loaded code (design failure 11.1).
     - ground bench, every corner (project rows clock_spur with load low
       and clock_spur_load with load high, at most 1 mV pk-pk each)
     - 0.337 mV with load low and 0.418 mV with load high at
       worst, no clock edge after done in either case.

   * - F4
     - The comparator's NMOS bodies, filter resistor bodies and kit cells'
       VNB sat on dvss, so four statements of the datasheet and
       configuration were untrue.
     - low
     - A substrate port on the comparator tied to avss; the statements
       rewritten (datasheet, section 5.3).
     - the comparator's netlist and the datasheet
     - Every body of the comparator is on avss.

   * - F5
     - The crossing record and the pending row crossing-gain-monotonic
       described a design before the split supplies.
     - low
     - The crossings rerun on this design with the hq benches added.
     - make crossings (the Range crossings record names its commit)
     - The crossings were rerun on this design with the hq and hq_rest benches added (Range crossings, run of commit 9e070e8). gain_monotonic is met at every crossing, +4.7e-7 dB at the former case, so the pending row was removed.

   * - G1
     - The common gate's slice falls as the input rises while the sink's
       rises, so into one load they subtract, V-shaped about the
       hand-over.
     - high
     - The signal side's slice on one load, the dummy side's and the
       sink's on the other, so the difference is the input current over
       31 on both sides of the hand-over.
     - hq bench, project row hq_rising; planted fault
       energy_slice_swapped
     - Every peak positive and rising at every corner; the fault is
       caught.

   * - G2
     - A threshold on the anode holds about 9 pC back and leaves 50 to 100
       photoelectrons 14 to 21 % off the line.
     - high
     - The sink turns on as gsig falls below gdum, sensed at the
       regulation amplifier's output, with an AC-coupled fast path from
       the anode that carries no DC threshold.
     - hq bench with 150 and 200 photoelectrons, every corner
       (hq_linearity)
     - 3.2 to 7.2 % over the corners, met at ff_hot only. The row stays open (design failure 10.4).

   * - G3
     - A bare slice of the sink sits about 1 V above the anode and carries
       15 to 19 % too much.
     - high
     - Sink and slice are stacks on one cascode bias, so their bottom
       drains sit at the same voltage (6 mV apart at 15 mA).
     - hq bench, every corner
     - Gain 0.29 mV/pC below the hand-over and 0.31 mV/pC above it at
       tt; the rest of the difference is charge that waits on the sensor.

   * - G4
     - Above about 20 MHz the sensor is 13.8 ohm in series with its Cd,
       not 307 pF, so the overflow loop's crossover moves far up.
     - medium
     - Attempted in three designs (signoff/attempts). With gsig sensed,
       the regulation amplifier's integration and the sensor's phase leave
       at most 35 degrees at the transconductance that 12 mA needs.
     - hq_loop bench, every corner (at least 60 degrees)
     - Out of reach: the sink takes 6.4 mA at most as a steady current at
       tt, so no margin exists at 12 mA (design failure 10.3).

   * - G5
     - Each uA drawn from the anode moves the outputs about 15 mV, and a
       slice cut by hq_en would move the trimmed offset.
     - medium
     - An equal slice on the dummy side, slices steered to avdd when
       hq_en is low, and a sink off at rest at every corner.
     - hq_rest bench, 12 samples a corner (at most 0.3 uA); the trim
       bench reads the searched code again with hq_en low
     - 0.2 uA at worst; the trimmed offset moves 0.17 mV at most
       with hq_en.

2. Case judged not a fault
--------------------------

The review of the first channel judged reset without a clock harmless,
because the synchroniser's asynchronous clear would set the code to 32 at
once. The Icarus reset test showed otherwise. Icarus and ngspice's d_cosim
set the inputs before any process waits, so rst_n held low from time zero
makes no falling edge, and every output stayed unknown until the first
clock edge (8,088 unknown output bits in the test). The clear now comes
through an always_comb copy of rst_n, which runs once at time zero, so the
code is 32 and comp_en and done are low from the start. The logic bench's
reset test (logic_reset) counts no unknown output.
