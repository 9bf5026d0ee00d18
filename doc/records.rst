Searched code spread
====================

The search logic (the SystemVerilog RTL in Icarus, through d_cosim) was run
around the Verilog-A model of the channel once for each of 1000 seeded draws
of the output offset. The model card is the one that the model bench fitted at
ss_cold (LSB 9.77 mV, search shift 6.90 mV or 0.71 LSB). Each draw adds a
Gaussian offset of sigma 38.6 mV, the untrimmed sigma that CI measured at
ss_cold on commit 2959b2c, to the fitted voff of -4.66 mV. The drawn offsets
span -131.7 to 98.3 mV with a sample sigma of 36.7 mV. The model has no noise
and its comparator trip is at zero, so the record shows the logic and the
search shift alone. The best code is the one whose output with done high lies
nearest the trip point, from the model's static equation. This is a record,
not a gate.

Run: python3 benches/logic_spread.py --processes 2 (make records-spread),
2026-12-22, commit 4923dd3, seed 20261222, 2 ngspice processes at a time, 21.2
minutes.

The searched code's error against the best code is counted below.

.. list-table::
   :header-rows: 1

   * - Error (LSB)
     - Draws
   * - +0
     - 800
   * - +1
     - 200

The failures are counted below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Draws
   * - error beyond 1 LSB
     - 0
   * - code other than the noiseless search predicts
     - 2
   * - other failed check (clocks, firings, done, comp_en)
     - 0
   * - run that did not finish
     - 0

The draws whose code differs from the noiseless prediction are listed below,
with the smallest distance of a trial's output from the trip point along the
predicted path.

.. list-table::
   :header-rows: 1

   * - Draw
     - Offset (mV)
     - Searched
     - Predicted
     - Best
     - Closest trial (mV)
   * - 88
     - 32.39
     - 35
     - 36
     - 35
     - 0.160
   * - 413
     - 32.34
     - 35
     - 36
     - 35
     - 0.109

Every draw listed had a trial within 0.05 LSB of the trip point. The
comparator's input filter still holds 0.5 % of the step from the previous
trial code at the first comparison, 80 ns after it, so a trial this close can
read low. That is the channel's settling, not a fault of the logic.

A shift above half an LSB rounds up early, so a draw whose trip point lies
between 0.29 and 0.5 LSB above a code's output ends one code above the best
one, within the specification's 1 LSB.

