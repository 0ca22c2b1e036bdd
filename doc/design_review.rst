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

2 Review of the first build
===========================

The first build was read as a design is read at review, with short
simulations on copies of the tree. Its three faults were hidden by a green
CI run. The table gives each with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Every decoupling capacitor was a cap_cmim, which has no plate or
       feed inductance. With the kit's cap_rfcmim of the same plates the
       common-mode K fell to -27 at tt and -8.2 at fast_cold, with
       abs(delta) 1.53 at slow_hot.
     - high
     - Every decoupling plate is a cap_rfcmim. The supply and common-base
       rails are arrays of 12 um plates, series resonant near 120 GHz,
       the bulk plates sit behind rsil, the cold ends of Lin and Lm reach
       their plates through 100 Ohm, and the load coils of each stage
       return to their own rail (v1, v2) through 3 Ohm.
     - sp at every corner (k_cm, delta_cm), tests/test_decoupling.py,
       which tells an RF plate from an ideal one.
   * - B2
     - One one-emitter mirror device set both sides of each stage, and
       the reference pair passed its error to vreg. Over 30 samples at tt
       stage 1 had a sigma of 16.2 %, and S21 at 140 GHz fell to 13.8 dB.
     - medium
     - The reference pair is 8 and 16 instances, each mirror four
       instances, and the mirror emitter drop was reduced.
     - The project row s21_140_mc (30 samples at tt, 3 sigma low) and the
       stretch rows istage1_spread and istage2_spread.
   * - B3
     - The start-up tail qt saturated in normal operation (VCB -0.42 V at
       slow_cold and fast_cold), Q1 reached 1.48 V VCE during the 100 ns
       ramp, and the 10 pF bulk plate was 6659 um^2 against the kit's
       5625 um^2.
     - medium
     - The start-up tail is an rppd and qs pulls a tap of the first
       inversion load, so every bias device keeps VCB of at least 0 V at
       every corner. The bulk plate is two 57.7 um plates. The ramp VCE is
       printed and its overshoot recorded in the failure notes.
     - power at every corner (make corners), startup at every corner
       printing vce_ramp_max_v, tests/test_decoupling.py for the plate
       size.
   * - B4
     - S21 at 140 GHz was 7.9 dB at slow_hot and 12.2 dB at slow_cold,
       because the networks were matched for width at tt under a loaded-Q
       window of 2.5 to 3 and delivered under half of the cells' MAG. The
       HBT wcs card took 4.3 dB of the 7.4 dB lost from tt to slow_hot.
     - high
     - The window was withdrawn and the RF path searched again at
       slow_hot (three-emitter stage 1, no stage-2 emitter coil). S21 is
       now 11.5 dB at slow_hot and 15.4 dB at slow_cold. slow_hot stays
       open (C2).
     - sp and func at every corner.

3 Review of the revised plan
============================

The plan was revised after the first build and read again by hand
calculation. The table gives the findings and where the design now
stands.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With stage 2 on PTAT bias and the 28 dB that a slow_hot design
       gives at fast_cold, IP1dB at fast_cold falls to -25 to -27 dBm.
     - high
     - Stage 1 rises faster than absolute temperature and stage 2 rises
       at cold (5.97 mA at tt, 5.70 and 5.38 mA at slow_hot and slow_cold,
       7.57 and 6.34 mA at fast_cold and fast_hot). The fast_cold gain is
       23.8 dB and IP1dB -21.5 dBm there. OP1dB is +0.4 to +1.9 dBm at tt
       and the fast corners and -1.4 dBm at the slow corners, short of the
       +3 dBm of the budget, and IP1dB meets -24 dBm at every corner.
     - p1db at every corner printing ip1db_dbm, op1db_dbm and the stage-2
       current.
   * - F2
     - Schematic targets of 15.5 and 12.5 dB at slow_hot leave nothing
       for extraction.
     - high
     - Schematic targets of 16.5 and 13.5 dB. They are not met: slow_hot
       gives 11.5 and 7.9 dB (signoff/pending).
     - sp at slow_hot.
   * - F3
     - The common-base base strap lies inside the core, where extraction
       gives no inductance and drawing it merges nets.
     - medium-high
     - The bases stay core ports (b2p, b2n, b4p, b4n, cb1, cb2) with 5 um
       straps in the top level, to be drawn outside the core cell. Up to
       11 um the differential K at fast_cold stays above 30.
     - sp and K at fast_cold with the strap models.
   * - F4
     - The kit's 10 % emitter-area sigma per instance leaves 6.5 to 9.3 %
       of current sigma in a two-emitter stage device whatever the bias.
     - medium
     - No current sigma target. The shared errors were cut, and the gate
       is S21 at tt at its 3 sigma low.
     - s21_140_mc.
   * - F5
     - Without its common-base share NF is still 7.9 dB at slow_hot.
     - medium
     - Three-emitter stage-1 devices and Lx at the NF minimum. NF is
       8.98 dB at slow_hot, with Q1 and Q2 alone giving 4.8 of F - 1
       (signoff/pending).
     - noise at every corner printing excess_input, excess_q1, excess_q2,
       excess_cascode, excess_stage2 and excess_bias.

4 Findings of the corner work
=============================

The corner work raised the findings below, each shown by a run on a copy
of the tree.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With one vcc node for both load coils, 1.5 pH between the vcc
       port and its plates gave a common-mode K of 0.29 at fast_cold.
     - high
     - The load coils of stage 1 and stage 2 return to their own rails v1
       and v2, each with four 12 um plates and 3 Ohm to vcc, which
       tolerates 5 pH in front of every array.
     - sp at every corner. The drawn core must keep v1 and v2 apart.
   * - C2
     - With Q = 12 coils the two cells at slow_hot, 22.5 dB of MAG,
       deliver at most 11.75 dB at 140 GHz. Lossless coils would give
       15.8 dB, and the band keeps each cascode load at 200 to 300 Ohm.
     - high
     - None within the plan. s21_140, s21_band and gain stay open at
       slow_hot.
     - sp and func at slow_hot.
   * - C3
     - Q1 reaches 1.57 V VCE for under 50 ns after the 100 ns ramp at
       fast_hot, because the common-base rail rises before the stage
       current.
     - low
     - Recorded as safe: Q1 then carries 3 to 5 uA with its base held by
       the mirror and VCB near 1.0 V, far from BVCBO.
     - startup at every corner printing vce_ramp_max_v.
   * - C4
     - Three-emitter stage-1 devices sit about 30 mV higher than the
       two-emitter stage-2 devices on the same common-base rail, and x1
       reached 51 mV over vcc/2 at fast_cold against the 50 mV band.
     - medium
     - vh was lowered 5 mV to centre both cascode nodes. The corners now
       span -43 to +45 mV.
     - startup bands at every corner.

5 Findings of the drawn core
============================

The drawing of the core raised the cases below. Each was found from the
tables that layout/snola_core.py prints, from the extraction, or from the
sp testbench on the extracted core, and each has its note in
doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Pairs drawn as columns of seven or eight slots gave 15 to 24 fF on
       each RF net, and S21 at 140 GHz at tt fell to 1.3 dB on the
       extracted core.
     - high
     - 3 x 3 common-centroid grids for stage 1 and cross-quads for stage
       2, every net out on TopMetal2, no ground metal under a strap. The
       RF nets are now 7 to 14 fF.
     - extraction in signoff/snola_core.toml, sp at every corner.
   * - L2
     - Common-base bases brought out to their own ports ran 23 to 78 um
       inside the core, which extraction gives no inductance. With 10 um
       the differential K at fast_cold fell to -231.
     - high
     - Bases joined to cb1 and cb2 inside the core, 7.65 and 6.64 um from
       the farthest base to its plate feed. With strap models of those
       lengths put back into the extracted netlist, the least K is 52.9
       (common mode, fast_cold) and S21 at 140 GHz rises 0.5 dB at tt.
     - base table of `make gds`; the strap check was a scratch run on the
       sp decks of the CI configuration, not a project testbench.
   * - L3
     - A drawing with short interstage runs put the v1 plates 150 um from
       the o1 strap and bb1 90 um from b1p, and a coil's two ends cannot
       sit that far apart.
     - high
     - Each coil's two labels within 9.5 um of each other, printed by the
       script.
     - coil table of `make gds`.
   * - L4
     - The drawn straps exceed the plan: the v1 lead is 21.7 um, o1 22.1
       and 24.6 um with its run to the lane, x1 24.9 and 23.4 um, bb1 25.8
       and 44.2 um, and the bb3 riser 55 um between the labels. With the
       schematic coils S21 at 140 GHz at tt was 11.9 dB.
     - high
     - Every length re-entered in snola.spice and the coils re-tuned
       (1.42). The band rows at tt and slow_cold and S21 at slow_cold stay
       open, and Ld1 sits at the least coil.
     - sp, noise and func at every corner on the extracted core.
   * - L5
     - Inside the core the eight gnd labels and 10 of the 26 substrate
       ties of the stage blocks meet only through the substrate. LVS and
       the extraction do not show it.
     - medium
     - Open: the top level must join the labels, and a Metal1 ground mesh
       through the blocks is not drawn yet (core_ground in
       signoff/pending).
     - a metal flood from the gnd labels over the GDS, run once outside
       the project.
   * - L6
     - The bb1 riser is joined 9.2 um above the axis, so the cold ends of
       Lin see 25.8 um (p) and 44.2 um (n) of lead, 13 pH apart.
     - medium
     - Carried in the top level as two straps of those lengths. It adds
       to the output imbalance under mismatch.
     - sp and imb.
   * - L7
     - The operating point at fast_hot failed on the extracted core for
       some coil values, with stage 1 at 7.4 mA and each one-emitter
       device about 17 K above ambient.
     - medium
     - itl2=1000 in the [spice] options of both configurations.
     - every bench at fast_hot.
   * - L8
     - The p and n trunks inside the Q2 and stage-2 blocks run 1.5 um
       apart, which couples 1.5 to 2.1 fF between p and n nets.
     - low
     - None. The extraction carries it.
     - sp and imb on the extracted core.
   * - L9
     - The core is 257 x 211 um against about 250 x 200 um, because four
       plates stand on each side of Q2.
     - low
     - None.
     - bounding box of `make gds`.

6 Findings of the model
=======================

The fit of model/snola_lna.va to the extracted amplifier raised the cases
below. Each was found by the model bench at the five corners, by its
tests on an ideal amplifier of known parameters, or by the long records
of `make records`, and those with a design failure have their note in
doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The output admittance of the amplifier falls with frequency across
       the band, because Cout sits in series with it. A parallel R, L and
       C fitted to S22 gave a negative L and C at every corner.
     - high
     - Only R2 is taken from S22, at 140 GHz. Each node is fitted to its
       own measured transfer, through the stage-1 tank o1 (1.45).
     - model_match at every corner; test_model.py on the ideal amplifier.
   * - M2
     - A tanh fitted to the gain at output powers of -4 and +2 dBm
       compressed 0.87 dB early at tt and 1.13 dB early at slow_cold
       against the p1db testbench.
     - medium
     - The two runs sit at -10 and 0 dBm, so the upper one lies at the
       1 dB point (1.49). The model is within 0.74 dB of the testbench.
     - compression record of doc/records.md.
   * - M3
     - At fast_hot stage 1 compressed by only 0.009 dB between the two
       runs, and the fit refused the corner.
     - medium
     - A stage under 0.01 dB takes the compression current that gives
       exactly 0.01 dB (1.46).
     - model bench at fast_hot; test_model.py.
   * - M4
     - A step that follows the truncation error put a floor about 65 dB
       under the tones on the third-order products.
     - low
     - The step of every two-tone run is held at 0.05 ps (1.50).
     - two-tone record of doc/records.md, IM3 slope 3 within 0.01.
   * - M5
     - A fault on the row model_s21 cannot be caught while the row misses
       at slow_hot and slow_cold, and Cm at a tenth of its area lies under
       the least MIM plate and is not extracted at all.
     - medium
     - Cm at ten times its area, aimed at tt through the model bench there
       (1.48).
     - fault model_s21 in signoff/snola.toml.
   * - M6
     - The small-signal reference of the p1db testbench, its run at
       -40 dBm, lies 0.10 to 0.41 dB under S21 of the same run, so ip1db
       reads that much high.
     - low
     - None yet. ip1db meets its limit by 4.5 dB or more at every corner.
     - compression record of doc/records.md, which gives both references.

7 Findings of the datasheet
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The crossed-corner table gave an earlier build's schematic figures,
       and the start-up rows did not define settled.
     - low
     - Extracted-core results, figures for the misses; bands stated.
     - datasheet sections 3 to 5.
