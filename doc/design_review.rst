=====================
SNOLA design review
=====================

1 Findings
==========

The plan was reviewed before any design work against the specification
and the frozen limits. The reviewers worked concrete cases through the
plan by hand, from the kit's model cards and the process data, and
simulated nothing. A second review of the plan raised the cases S1 to S3,
each then checked by the shortest simulation that shows it. The table below gives each fault with its failing case, its severity, the
fix now in the design and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta-helped mirror needs 2 VBE + VT ln 4 at its input, 1.69 to
       1.86 V at slow_cold, while the follower output vreg reaches at
       most vcc - VBE. Both stages lose their current at the cold corners.
     - high
     - Diode-connected mirrors with no helper, input at one VBE plus the
       emitter rppd drop.
     - power testbench at five corners (make corners) prints vreg, the
       mirror inputs, iref1, iref3 and the stage currents.
   * - R2
     - An emitter rppd sized as VT ln 4 / iref ignores emitter resistance,
       high injection and self-heating, and a 2 to 5 kOhm base feed drops
       13 to 33 mV. Stage currents come out 25 to 50 % low.
     - high
     - Emitter rppd sized from the simulated VBE difference, base feeds
       of 500 Ohm or less, stage currents within 15 % at tt.
     - power testbench at five corners, sp at every corner.
   * - R3
     - Stage 2 on PTAT bias runs at 0.87 of nominal at fast_cold, where
       gain is highest, and IP1dB falls below -24 dBm.
     - high
     - Stage 2 held flat in temperature by a CTAT share of iref3, load
       line of at least 110 Ohm a side.
     - p1db at every corner prints op1db_dbm, gain_ss_db and the stage-2
       current.
   * - R4
     - A start-up bench that waits for a settle crossing voids its run when
       the bias never starts, and one that settles against its own final
       value passes a dead bias.
     - high
     - settle_us measured from the ramp's end against fixed bands, and
       3 us printed when a signal never enters its band.
     - startup bench, and the planted start-up fault.
   * - R5
     - Tuning at 132 and 150 GHz with a loaded Q of 3.5 to 4 droops below
       12 dB at 155 GHz once slow_hot moves the tank capacitance.
     - high
     - Stagger near 128 and 156 GHz with a loaded Q of 2.5 to 3.
     - sp at every corner prints s21_125_db and s21_155_db.
   * - R6
     - A single shunt sink from vb2 spans 2.0 to 2.2 V, above BVCEO, and
       latches at 2.625 V and 85 C where (M - 1) beta reaches 16 to 30.
     - medium
     - Stacked sink with the upper base from a low-impedance divider,
       every VCE at most 1.45 V, base resistance under 2 kOhm. The fifth
       corner fast_hot.
     - power (make corners) prints each sink device's VCE and base
       current, loops gives the phase margin of the vb2 loop.
   * - R7
     - A shunt cannot supply the common-base base currents, and the bias
       total came to 0.84 to 1.05 mA against 0.8 mA.
     - medium
     - rppd pull-up sources the base currents, every bias branch in the
       budget.
     - power prints each bias branch current at every corner.
   * - R8
     - A 11 to 14 ns bias time constant lets compression move the bias
       after a short p1db run reads, so IP1dB reads 1 dB high.
     - medium
     - Bias time constant under 3 ns (1.2 to 1.7 ns at bb1 and bb3,
       measured on the first cut with four-emitter stage devices),
       every power run for 12 ns,
       the reduction refuses drifting or collapsed bias and fails with no
       compression.
     - p1db bench and the tests of meas.p1db.
   * - R9
     - A coil with winding capacitance has a one-port Q of 9.2 at
       100 pH, so a one-port Q test of 12 fails.
     - medium
     - Q = 12 is the series-branch Q, coils from 20 to 120 pH.
     - tests/test_coil.py at 40, 100 and 120 pH.
   * - S1
     - Avalanche current out of the common-emitter bases at fast_hot was
       expected to flow back through the 500 Ohm feeds and give a bias
       loop gain (M - 1) gm R of about 1.4.
     - wrong
     - None needed. At fast_hot every stage base current flows forward,
       +6.2 uA in Q1 and +6.4 uA in Q3 at VCE near 1.3 V, and the card's
       M - 1 there is about 2e-5, so the loop gain is about 2e-3.
     - Operating point at fast_hot of the whole circuit, run by hand.
   * - S2
     - The core's own straps carry inductance that no netlist held, so
       the RF rows could pass on a detuned circuit.
     - high
     - Every RF core port that meets a coil has a strap model of its
       planned length in the top level, and the common-base bases reach
       their rail capacitors through 5 um straps modelled there too, so
       the inductance stays after extraction. The drawn core must hold
       each strap to its planned length.
     - sp, noise, p1db and func include the straps at every corner. The
       drawn core is not built yet.
   * - S3
     - A p1db reduction that takes its reference gain from the lowest of
       the bracketing powers reads 1 dB compression where the true
       compression is 1.3 dB, so an amplifier 1 dB short can pass.
     - medium
     - The p1db bench runs -40 dBm first, and the reduction takes the
       reference gain from that run.
     - tests/test_p1db.py finds the known 1 dB point of a tanh compressor
       within 0.1 dB.
