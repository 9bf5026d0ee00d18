.. Sections between the begin and end comments are generated: trains and gain by
.. model/records.py, search by benches/logic_spread.py.

Model records
=============

The records below come from the Verilog-A model of the channel, not from
the transistors. Its parameters are fitted by the model bench at the
corner that each section names. They are records, not gates.

.. begin trains

Pulse trains
------------

Trains of 10000 SPE pulses at Poisson times (numpy default_rng, seed 1) were run through the model, with the parameters fitted at tt by ``signoff sim signoff/ennlux.toml model --corner tt``. Each avalanche is a triangle of 160 fC. The baseline is the mean over 1 ns ending 5 ns before each pulse, against the mean before the train. Pulses that land on the tail of an earlier one pull the mean up, so the rate rises until the median baseline, on which most pulses sit, moves by more than 5 mV. The pile-up column gives the share of pulses that start more than 5 mV from rest.

The figures of each rate are listed below.

.. list-table::
   :header-rows: 1

   * - Rate (Mcps)
     - Median baseline shift (mV)
     - Mean baseline shift (mV)
     - Farthest baseline (mV)
     - Pile-up (%)
     - Outcome
   * - 0.25
     - 0.00147
     - 0.42
     - 204
     - 0.44
     - within the limit
   * - 0.5
     - 0.00295
     - 0.839
     - 203
     - 0.74
     - within the limit
   * - 1
     - 0.00589
     - 1.63
     - 205
     - 1.56
     - within the limit
   * - 2
     - 0.0118
     - 3.6
     - 298
     - 3.54
     - within the limit
   * - 4
     - 0.0235
     - 7.98
     - 312
     - 7.44
     - within the limit
   * - 8
     - 0.0468
     - 14.9
     - 331
     - 13.6
     - within the limit
   * - 16
     - 0.092
     - 28.3
     - 397
     - 24.8
     - within the limit
   * - 32
     - 0.193
     - 56.2
     - 408
     - 43.7
     - within the limit
   * - 64
     - 71.4
     - 105
     - 418
     - 69
     - limit missed

Run: make records-trains, commit 85ad4be.

.. end trains

.. begin gain

Gain against Vctrl
------------------

At each corner the model bench fitted the model's parameters (``signoff sim signoff/ennlux.toml model --corner CORNER``), and the model was then run at that corner from Vctrl 0.8 V to 1.8 V. The transistor column is the cascade's gain at 10 MHz from the same bench run. The model column is its transfer from the anode current to the outputs at 100 kHz over the fitted rt. Both are in dB.

The span, the largest difference and the curve at each corner are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span, transistors (dB)
     - Span, model (dB)
     - Largest difference (dB)
   * - tt
     - 35.35
     - 35.47
     - 0.15
   * - ss_cold
     - 39.27
     - 39.41
     - 0.25
   * - ss_hot
     - 36.15
     - 36.29
     - 0.19
   * - ff_hot
     - 30.67
     - 30.74
     - 0.11

.. list-table::
   :header-rows: 1

   * - Vctrl (V)
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ss_hot, transistors
     - ss_hot, model
     - ff_hot, transistors
     - ff_hot, model
   * - 0.80
     - -16.89
     - -16.91
     - -15.85
     - -15.89
     - -16.46
     - -16.47
     - -18.17
     - -18.15
   * - 0.85
     - -16.89
     - -16.91
     - -15.85
     - -15.89
     - -16.46
     - -16.47
     - -18.17
     - -18.15
   * - 0.90
     - -16.89
     - -16.91
     - -15.85
     - -15.89
     - -16.46
     - -16.46
     - -18.17
     - -18.15
   * - 0.95
     - -16.89
     - -16.91
     - -15.85
     - -15.89
     - -16.44
     - -16.43
     - -18.17
     - -18.15
   * - 1.00
     - -16.89
     - -16.91
     - -15.84
     - -15.88
     - -16.41
     - -16.36
     - -18.17
     - -18.15
   * - 1.05
     - -16.89
     - -16.91
     - -15.84
     - -15.84
     - -16.29
     - -16.19
     - -18.17
     - -18.15
   * - 1.10
     - -16.89
     - -16.89
     - -15.80
     - -15.75
     - -15.95
     - -15.79
     - -18.16
     - -18.14
   * - 1.15
     - -16.87
     - -16.85
     - -15.62
     - -15.47
     - -15.03
     - -14.85
     - -18.16
     - -18.13
   * - 1.20
     - -16.79
     - -16.73
     - -14.91
     - -14.66
     - -12.88
     - -12.78
     - -18.14
     - -18.10
   * - 1.25
     - -16.51
     - -16.38
     - -12.63
     - -12.52
     - -8.81
     - -8.85
     - -18.08
     - -18.02
   * - 1.30
     - -15.58
     - -15.43
     - -7.56
     - -7.71
     - -2.94
     - -2.97
     - -17.91
     - -17.82
   * - 1.35
     - -13.04
     - -13.01
     - 0.08
     - 0.04
     - 3.39
     - 3.51
     - -17.40
     - -17.29
   * - 1.40
     - -7.91
     - -8.02
     - 7.99
     - 8.14
     - 8.70
     - 8.85
     - -16.09
     - -16.00
   * - 1.45
     - -0.82
     - -0.80
     - 13.87
     - 13.97
     - 12.44
     - 12.52
     - -13.19
     - -13.20
   * - 1.50
     - 5.94
     - 6.07
     - 17.51
     - 17.50
     - 14.90
     - 14.91
     - -8.30
     - -8.33
   * - 1.55
     - 10.81
     - 10.86
     - 19.69
     - 19.63
     - 16.51
     - 16.49
     - -2.30
     - -2.22
   * - 1.60
     - 13.89
     - 13.85
     - 21.05
     - 21.00
     - 17.59
     - 17.59
     - 3.12
     - 3.22
   * - 1.65
     - 15.80
     - 15.73
     - 21.95
     - 21.93
     - 18.36
     - 18.38
     - 7.08
     - 7.10
   * - 1.70
     - 17.02
     - 17.00
     - 22.59
     - 22.61
     - 18.92
     - 18.98
     - 9.69
     - 9.67
   * - 1.75
     - 17.86
     - 17.89
     - 23.06
     - 23.12
     - 19.35
     - 19.44
     - 11.38
     - 11.39
   * - 1.80
     - 18.46
     - 18.55
     - 23.42
     - 23.52
     - 19.69
     - 19.82
     - 12.50
     - 12.59

Run: make records-gain, commit 6129b14.

.. end gain

.. begin search

Searched code over offset draws
-------------------------------

The search logic (the SystemVerilog RTL in Icarus, through d_cosim) was run
around the Verilog-A model of the channel once for each of 1000 seeded draws
of the output offset. The model card is the one that the model bench fitted at
ss_cold (LSB 9.77 mV, search shift 6.90 mV or 0.71 LSB). Each draw adds a
Gaussian offset of sigma 45.7 mV, the untrimmed sigma that CI measured at
ss_cold on commit 03932e8, to the fitted voff of -4.66 mV. The drawn offsets
span -155.1 to 117.2 mV with a sample sigma of 43.5 mV. The model has no noise
and its comparator trip is at zero, so the record shows the logic and the
search shift alone. The best code is the one whose output with done high lies
nearest the trip point, from the model's static equation. This is a record,
not a gate.

Run: python3 benches/logic_spread.py --processes 6 (make records-spread),
2026-12-22, commit a030851, seed 20261222, 6 ngspice processes at a time, 10.1
minutes.

The searched code's error against the best code is counted below.

.. list-table::
   :header-rows: 1

   * - Error (LSB)
     - Draws
   * - +0
     - 805
   * - +1
     - 195

The failures are counted below.

.. list-table::
   :header-rows: 1

   * - Failure
     - Draws
   * - error beyond 1 LSB
     - 0
   * - code other than the noiseless search predicts
     - 10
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
   * - 3
     - 42.01
     - 36
     - 37
     - 36
     - 0.014
   * - 192
     - 32.26
     - 35
     - 36
     - 35
     - 0.026
   * - 229
     - 12.70
     - 33
     - 34
     - 33
     - 0.082
   * - 309
     - 71.71
     - 39
     - 40
     - 39
     - 0.228
   * - 363
     - 32.29
     - 35
     - 36
     - 35
     - 0.052
   * - 401
     - 2.91
     - 32
     - 33
     - 32
     - 0.039
   * - 444
     - -35.72
     - 28
     - 29
     - 28
     - 0.021
   * - 528
     - 71.59
     - 39
     - 40
     - 39
     - 0.109
   * - 638
     - -74.87
     - 24
     - 25
     - 24
     - 0.008
   * - 684
     - -35.71
     - 28
     - 29
     - 28
     - 0.035

Every draw listed had a trial within 0.05 LSB of the trip point. The
comparator's input filter still holds 0.5 % of the step from the previous
trial code at the first comparison, 80 ns after it, so a trial this close can
read low. That is the channel's settling, not a fault of the logic.

A shift above half an LSB rounds up early, so a draw whose trip point lies
between 0.29 and 0.5 LSB above a code's output ends one code above the best
one, within the specification's 1 LSB.

.. end search
