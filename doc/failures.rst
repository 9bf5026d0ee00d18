Design failures
===============

Each entry is a failure met while the first whole channel was built at the
typical corner, with its cause and fix. Figures come from ``signoff sim`` runs
of the named bench on the schematic, unless a scratch deck is named.

1. Gain stage
-------------

1.1 Stage gain 11.1 dB against 7 dB
   The first stage load (res_high_po 0.69 um by 1.3 um) measured 1.14 kohm
   instead of the 0.6 kohm intended, because the two contact heads of a short
   poly resistor add about 0.53 kohm. The load was recomputed from the kit's
   resistance against length (1.41 um by 1.9 um, 715 ohm), which gave 7.3 dB
   at tt and 9.05 dB at ss_cold in a scratch stage deck.

1.2 Untrimmed offset sigma 38 mV at tt
   The 12-sample trim run gave an untrimmed output offset sigma of 38 mV, a
   ratio of 0.18 to the half-range. Most of it came from the head mismatch
   of the narrow, short 1.41 um load resistors of stage 1. Loads of the same
   value, 5.73 um by 11.35 um, brought the sigma to 25.6 mV (ratio 0.117) in
   the same run.

2. Followers
------------

2.1 Output common mode 0.958 V at ff_hot
   With W = 60 um, L = 0.15 um followers the outputs sat above the 0.9 V of
   the port range at ff_hot (spe bench operating point), because the stage
   outputs sit highest there and the short device has the lowest Vgs. L =
   0.25 um raised Vgs and gave 0.55 V (ss_cold) to 0.82 V (ff_hot) with no
   loss of bandwidth.

2.2 Output 21 mV from its limit at ss_cold
   A first cut with W = 40 um, L = 0.15 um put the outputs at 0.371 V at
   ss_cold in a scratch deck. Widening to 60 um raised them to 0.394 V.

3. Current buffer
-----------------

3.1 Input at 0.79 V and Rin 32 ohm
   The first buffer cut had a regulation loop gain of 13, an input resistance
   of 32 ohm and a PMOS load 0.2 V from triode. Low-Vt, wider common-gate and
   amplifier devices gave a loop gain near 50 and Rin of 5.5 to 7 ohm.

3.2 Signal against dummy offset sigma 5.4 mV
   Most of it came from the head mismatch of a narrow 1.41 um load and some
   from the sinks. A 5.73 um load and larger, stacked sinks gave 1.26 mV over
   12 samples at tt (loop bench).

3.3 Regulation amplifier at 0.28 mA and phase margin 65 degrees
   The PMOS load was widened by 10 % to reach 0.31 mA, and the amplifier was
   shortened to L = 0.35 um, which raised the signal side's phase margin to
   69 to 73 degrees.

3.4 Output noise 32 mV rms at tt
   The noise bench gave 32.2 mV rms at the outputs at tt, an SPE peak to
   noise ratio of 8.6, and about 4.6 LSB rms at the comparator. The per-device
   noise summary showed the regulation amplifier's input device, its PMOS
   load and the PMOS bias branch as the main sources. The amplifier's input
   voltage noise drives the sensor's whole admittance, which at high
   frequency is the 3599 passive cells' quench resistors (13.8 ohm) in series
   with their junction capacitance. Three attempts were made:

   a. AC-coupled PMOS at 1.2 mA, no compensation: 20.3 mV. The loop's unity
      gain rose from 70 to 162 MHz and the noise peaked near 200 MHz.
   b. PMOS on a bias diode of the cell's own, not coupled: 23.5 mV. The
      diode branch reached the input.
   c. Both halves of the amplifier as input devices (PMOS gates coupled to
      the input through 20 pF above 1.3 MHz), about 1.3 mA, a filtered bias
      of the cell's own and 1.8 pF that holds the loop near 75 MHz: 10.2 mV,
      a ratio of 27.7 at tt and 22.6 or more at every corner.

3.5 Sensor slow to settle after the supply ramp
   With a long coupling resistor the 34 pF coupling capacitor recharged
   slowly and the sensor settled 4.4 us after the ramp at ss_hot in a
   scratch deck. A 4 um resistor and 20 pF gave 2.0 us.

4. Comparator
-------------

4.1 Decision 4.7 ns at ss_cold
   Cross-coupled pairs of L = 0.5 um regenerated slowly. L = 0.3 um gave
   2.8 ns for 1 mV at ss_cold in a scratch deck, with no change of offset.

4.2 Channel noise about 1.5 LSB rms at the comparator
   Even after 3.4, the 10 to 19 mV rms output noise was 1.5 to 2 LSB at the
   comparator, and the three-comparison rule turns that into a bias of about
   0.8 sigma. An RC filter of about 15 ns was put at the comparator's inputs.
   Integrating the noise bench's spectrum through it gives 1.9 mV rms at tt
   and 3.5 mV at ss_cold (about 0.3 LSB). The logic now spends 10 clocks a
   bit and fires first 60 ns after each trial code.

4.3 Searched code 2 LSB from the best code at ss_cold
   The full sign-off run with a 20 kohm, 0.5 pF filter gave a code error of
   2 LSB in sample 11 at ss_cold. The filter node held each decision's
   kickback (the input pair's overlap capacitance against a small filter
   capacitor), so the comparator had a memory. A trip sweep that fired every
   clock saw an apparent trip point of -14 mV, and in the search the first
   comparison after a trial code read low at +8.6 mV. The filter was changed
   to 5.2 kohm and 2.6 pF (same time constant), and the trim bench's trip
   sweep now fires on every third clock as the search does. The 12 samples
   at ss_cold then gave a code error of 0 and trip points within 1.8 mV.

5. Benches
----------

5.1 Dark-pulse case that could not fail
   With dark pulses started 10 ns before the decision edge, a logic that
   keeps a bit on one high comparison still found the right code, because
   the pulse at the outputs is over within 20 ns. The input offset current,
   a second search without pulses in the same transient and the dark_search
   row were added. The pulses now start 10 ns before the comparator's last
   firing for the MSB and the LSB, which is where the filtered pulse peaks.
   That mutation of the logic, run by hand, gave 8 LSB at tt and 6 LSB at
   ff_hot, and the row failed.

5.2 .noise with no input source
   .noise needs an independent source with an AC value. The noise bench has
   a separate reference source that is not connected to the channel, and
   only the output noise is read.

5.3 Second transient with the logic
   The Icarus model runs once a process: a second transient finds it spent
   and the code reads 0, and a second instance crashes ngspice. The trim and
   channel benches therefore do all their phases in one transient.
