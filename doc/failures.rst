==========================
SNOLA design failures
==========================

1 Notes
=======

Each design failure met while building the circuit is kept here with its
cause and its fix, in the order in which it was met.

1.1 Reference loop margin
-------------------------

The first reference loop was compensated by a capacitor at the first
inversion node n1. It gave 19 degrees of phase margin at fast_cold and held
vreg high for 600 ns after start-up, because n1 recovered through 10 uA.
The capacitor now sits as a Miller capacitor across the second inversion
and the first inversion has an emitter rppd. The margin is 78 to 84
degrees at every corner.

1.2 Reference with no zero state
--------------------------------

A 2 kOhm emitter resistor on the second inversion device held ng at
1.38 V with the cell dead, so the reference had no stable zero state and
the start-up branch could not be tested. The resistor was removed, and ng
now falls below 0.9 V when the cell is dead.

1.3 Slow-ramp start-up hold
---------------------------

A shunt rppd at n1, used to set the loop gain, weakened the hold of the
dead state during slow supply ramps. It was removed.

1.4 Super-PTAT cell current
---------------------------

Matched emitter rppds on the cell device and the first inversion made the
cell current rise faster than absolute temperature, with a slow_hot to
slow_cold ratio of 1.82 against 1.55. They were removed.

1.5 Cascode nodes low
---------------------

A 20 uA replica VBE in snola_cbias set the cascode nodes 50 to 115 mV
below vcc/2. An error pair with a 40:1 emitter-area offset, a feed-forward
rppd and a 1:20 sink mirror now hold them within -19 to +10 mV.

1.6 Bias devices over 1.45 V
----------------------------

The reference follower, the sink mirror input and the base follower each
exceeded 1.45 V VCE at the high supply. They now have a 680 Ohm collector
rppd, a series diode and a 10 kOhm collector rppd.

1.7 Time-step stops on slow ramps
---------------------------------

Slow supply ramps stopped with "timestep too small" at the hot corners,
from the self-heating HBTs near zero current. The power and startup
testbenches integrate with the Gear method.

1.8 Sink current at slow_cold
-----------------------------

The vb2 sink kept only 43.5 uA at slow_cold. A smaller pull-up leaves
59.6 uA.

1.9 Common-mode instability
---------------------------

Rollett K of the common mode fell to -4 near 120 GHz at fast_cold, because
the supply had only a damped capacitor and the load coils met at a
resistive node. A bare 2 pF RF capacitor at vcc, beside the damped 10 pF,
fixed it.

1.10 rsil contact resistance
----------------------------

rsil resistors sized from 7 Ohm/sq alone came out at 19 Ohm instead of
10 Ohm, because each end adds 4.5 Ohm um of contact. The sizes now include
it.

1.11 Gain from common-base base inductance
------------------------------------------

Early tuning relied on 10 pH of inductance between the common-base bases
and their decoupling for about 2 dB of gain. The RF path was retuned with
none. The stage stays stable up to 7 pH, and the layout keeps the base
strap under 5 um.

1.12 Strap sensitivity
----------------------

Cutting 5 um from the o2 and vcc straps moves the stage-2 tank from 150 to
167 GHz. snola.spice gives every strap its planned length, and the layout
must draw them to it.

1.13 Gain short with four-emitter devices
-----------------------------------------

With four-emitter devices in both stages, S21 at 140 GHz was 12.7 dB at tt
and 5.5 dB at slow_hot. With a loaded Q of 3 or less each tank is about
130 to 155 Ohm at 40 fF, so each cascode gives 7 to 9 dB, and fT falls
from 285 to 222 GHz at slow_hot. The stage devices moved to two emitters,
which halves the tank capacitance and raises fT to 338 GHz at tt.

1.14 Stage current drift at fine time steps
-------------------------------------------

In the p1db transient at a 0.2 ps step, stage 1 rose from 5 to 8 mA over
16 ns at tt and fast_cold, while a 10 ps step showed nothing. The start-up
kill transistor sat in hard saturation, and in that state the npn13G2 card
draws a base current that grows as the step shrinks (14 nA in .op, 3.2 uA
at 0.2 ps). It was drawn from the cell's diode node and pushed vreg up. The
start-up is now a tail current steered by vreg against a fixed node, so no
device saturates once the reference runs. Both stage currents now move by
under 0.1 ppm over the last 3 ns of a 16 ns run.

1.15 Stage currents outside the start-up band
---------------------------------------------

With two-emitter stage devices, stage 2 reached 1.32 times nominal at
fast_cold, mostly from the emitter-resistance corner of the HBT card on a
40 mV emitter drop. The mirrors are now centred 4 and 7 % under nominal at
tt, so the fast corners stay under 1.22.

1.16 Cascode nodes low with two-emitter devices
-----------------------------------------------

The smaller stage devices need more VBE, and the cascode nodes sat 36 to
58 mV under vcc/2. The vcc/2 divider in snola_cbias was trimmed and the
pull-up reduced, so the sink still keeps 58 uA at slow_cold.

1.17 Slow start-up
------------------

A first start-up tail at 1.3 times the first-inversion current took
0.23 us to start the reference at slow_cold. The tail is now about twice
that current.

1.18 Gain short at the slow corners
-----------------------------------

With two-emitter devices S21 at 140 GHz reached 14.8 dB at tt, 7.5 dB at
slow_hot and 11.7 dB at slow_cold. Three attempts were recorded. A
Nelder-Mead search over the nine coil and capacitor values with both tanks
held to 128 and 156 GHz and a loaded Q of 2.5 to 3 gave 14.79 dB at tt. A
search weighted to tt with the stage-2 emitter coil free from 20 to 40 pH
gave 14.97 dB and kept it at 20 pH. Searches outside the rules showed
where the gain goes: a loaded Q up to 3.6 gave 15.00 dB, a stage-2 tank
at 150 GHz 15.21 dB, one-emitter common-base devices 13.4 dB and
one-emitter stage-2 devices 14.6 dB. The stage-1 tank carries about 20 fF
(6 fF of wire, 7 fF from the Cm branch and 7 fF from Q2 and the coil),
and at a loaded Q of 3 that fixes its resistance. The two fixes kept were
the common-base base straps, now modelled at 5 um in the top level
(+0.35 dB), and mirrors set to the nominal stage currents at tt
(+0.2 dB). S21 is 15.3 dB at tt, and the slow corners stay open.

1.19 No compression at slow_hot
-------------------------------

With powers up to -12 dBm the p1db testbench found no 1 dB compression at
slow_hot, where the gain is 7.7 dB, and the reduction refused the run. The
sweep now runs -40 dBm for the reference and then -30 to -6 dBm in 4 dB
steps.

1.20 Noise density in the wrong unit
------------------------------------

ngspice writes the .noise spectrum in V/sqrt(Hz) unless sqrnoise is set,
and the noise reduction refuses anything but V^2/Hz, so the first noise
testbench gave no figure. The testbench sets sqrnoise before the analysis.

1.21 p1db testbench time
------------------------

The p1db testbench took 15.5 minutes at tt on one core, eight powers of
12 ns each, and set the length of CI. The testbench now runs the -40 dBm
reference for 4 ns and then walks the same 4 dB grid from the reference
gain, upwards until one run is compressed by more than 1.05 dB and
downwards until one is compressed by less than 0.95 dB, with 9 ns a run.
The table below compares the settings on the tree before the change, each
run by signoff sim with only the bracketing powers (-40, -18 and -14 dBm
at tt, -40, -22 and -18 dBm at fast_cold) on a loaded machine, except the
first row, which is the CI run.

=====================================  ==========  ==========  ==============
Settings                               tt (dBm)    fast_cold   CPU a corner
=====================================  ==========  ==========  ==============
8 powers, 12 ns, 0.4 ps (CI)           -14.24      -18.69      15.5 min at tt
3 powers, 12 ns, 0.4 ps                -14.237     -18.693     184 s, 145 s
3 powers, 6 ns, 0.4 ps                 -14.290     -18.788
3 powers, 9 ns, 0.4 ps                             -18.725
3 powers, 12 ns, 0.6 ps                            -18.803
3 powers, 6 ns, 0.8 ps                 refused     -18.886
walk, 9 ns, 0.4 ps, reltol 1e-3        -14.223     -18.123     106 s, 132 s
walk, 9 ns, 0.4 ps (kept)              -14.259     -18.724     233 s, 105 s
=====================================  ==========  ==========  ==============

The kept settings move ip1db by 0.022 dB at tt and 0.031 dB at fast_cold.
With the base rppd of the mirrors (1.28) the bias gains a slower tail: at
fast_cold a 40 ns run reads the -18 dBm gain 0.022 dB above a 9 ns run,
which puts ip1db about 0.1 dB low, on the safe side. In the CI run of the
finished tree every corner needed two compressed runs, and the whole
sign-off took 342 s on 8 cores.
A step of 0.8 ps is refused by the reduction (under ten points a cycle),
and 0.6 ps and a relaxed reltol both move the gain of the compressed runs
enough to shift the 1 dB point across a grid point. The walk needs three
runs where the first compressed run lands clear of 1 dB and four where it
lands within 0.05 dB of it, as at tt, where the extra run at -10 dBm costs
most of the 233 s.

1.22 Decoupling plates without their inductance
-----------------------------------------------

Every decoupling plate was a cap_cmim, 55 mOhm and no inductance, which no
drawn plate is, and the fix of 1.9 held only for such an ideal plate. With
the kit's cap_rfcmim of the same plates the common-mode K fell to -27 at
tt and -8.2 at fast_cold, with abs(delta) 1.53 at slow_hot. Series rsil of
30 Ohm at the common-base plates and 50 Ohm at bb1 and bb3 raised it only
to -4 at tt, and once the rails were low in inductance a series resistor
in the common-base rail lowered K (81 to 22 at fast_cold with 10 Ohm).
The supply and common-base rails are now arrays of 12 um cap_rfcmim plates
with 10.8 um feeds, each series resonant near 120 GHz, the 2.2 pF plates
sit behind 5 Ohm, and the cold ends of Lin and Lm reach their 1 pF plates
through 100 Ohm, which takes about 6 dB off the common-mode gain. The
differential figures did not move.

1.23 Bulk plate above the largest MIM
-------------------------------------

The 10 pF vd plate was 81.6 um square, 6659 um^2 against the kit's
5625 um^2, and outside the cap_rfcmim model's range. It is now two 57.7 um
plates behind the same 8 Ohm.

1.24 Shared return of the load coils
------------------------------------

Both load coils returned to the one vcc node, and the loop from the
stage-2 output through vcc, Ld1, Cm and back through stage 2 closed in the
common mode. Between the vcc port and its plates 1.5 pH gave K_cm 0.29 at
fast_cold and 2 pH gave -4.5, and 1 pH is under 2 um of strap. The load
coils now return to their own rails v1 and v2, each with four 12 um plates
and 3 Ohm of rsil to vcc, which drop 15 and 18 mV. The split rails keep
K_cm at 28 or more at fast_cold with 5 pH in front of every plate group.

1.25 Reference pair error
-------------------------

One qa and one qb instance set vreg with a 10 % emitter-area draw each,
multiplied by 1 + Ra/R1 (about 9), so vreg had a sigma of 40 mV and the
reference alone gave stage 1 a current sigma of 16.4 %. The pair is now
8 one-emitter and 16 ten-emitter instances at 1:20, and its share is 3.9 %.
12 and 24 instances left the operating point without convergence at
slow_hot.

1.26 Start-up tail in saturation
--------------------------------

The tail qt sat one VBE under vreg, below its own base, with VCB of
-0.21 V at tt and -0.42 V at the cold corners. The tail is now an rppd,
steered by vreg against vx, qs pulls n1t, the tap of the split first
inversion load, and qk returns the tail to cg2. A first version with a
220k lower load held the reference in a partial state with vreg near
0.6 V for 0.33 us, and qk taken from ng reached 1.64 V VCE at slow_cold.
The lower load is now 30k and qd2 has eight emitters. Every bias device
that is not a diode keeps VCB of at least 5 mV at every corner.

1.27 Bias devices at the edge of saturation
-------------------------------------------

qg1 had VCB of -15 mV at slow_cold, because n1 sat one VBE of qg2 under na.
qg2 now has one emitter and re1 is 1.3k. The 40:1 error pair of
snola_cbias had its collectors at md, two VBE, 35 mV under vh at 2.625 V
and 85 C. They now sit at mdt, 8k over md, because a 10k step cost the g
loop 28 degrees at fast_cold.

1.28 Stage-2 current low at slow_hot
------------------------------------

The wcs HBT card (emitter resistance x1.27, Is x0.74, ibei x1.33) took
stage 2 to 21 % under its tt value at slow_hot while the fast corners stood
at +31 %. Each mirror is now four instances whose bases take their current
through a base rppd (120k and 150k), which lifts the mirror input where
beta is low. Through those rppd the mirror looked inductive from bb1 and
bb3 and the common-mode K fell to 21 at slow_cold, so a 0.5 pF plate
bridges each, and the mirror is a plain diode above 3 MHz. A larger CTAT
share of iref3 from ng then starved the reference at slow_cold (vreg
1.08 V, stage 1 at 2.0 mA), and rp2 went from 2.36k to 1.85k.

1.29 Reference loop margin
--------------------------

The split first-inversion load and a first inversion at 7 uA left 45.0
degrees at fast_cold. A 3k rppd in series with the 1.2 pF Miller plate
adds a zero, and the reference loop keeps 84 degrees or more at every
corner. The least margin of any bias loop is now 55.9 degrees, in the g
loop of snola_cbias at fast_cold.

1.30 Time-step stalls in the ramp testbenches
---------------------------------------------

At fast_hot, with Q1 near zero current early in the 100 ns ramp, the power
testbench stopped with "timestep too small", and so did the startup
testbench under the planted fault. Both limit the step to 2 ns. After the
reference was rebuilt the power testbench still read devices that no
longer existed and printed bias_ma with no value, and it now reads the
new ones.

1.31 Gain short at slow_hot after the retune
--------------------------------------------

With the loaded-Q window withdrawn, the RF path was searched again at
slow_hot (Nelder-Mead over the coil and block values) with the stage
currents forced in a what-if copy to the new bias, stage 1 PTAT at 5.96 mA
and stage 2 at 6.0 mA. Three attempts were recorded. The table gives S21
at 140 GHz in dB at tt, slow_hot, slow_cold, fast_cold and fast_hot, with
the forced bias.

===========================================  =====  ========  =========  =========  ========
Attempt                                      tt     slow_hot  slow_cold  fast_cold  fast_hot
===========================================  =====  ========  =========  =========  ========
Handed-over design                           15.33  9.02      13.05      20.98      17.70
1 values on two-emitter devices              16.91  11.08     15.06      20.45      18.13
2 one-emitter common-base devices            14.58  8.56      12.46      18.77      16.23
3 three-emitter stage 1, no stage-2 coil     18.38  11.75     16.11      23.13      20.20
===========================================  =====  ========  =========  =========  ========

The third was kept. The least S21 from 125 to 155 GHz of attempt 1 fell to
7.45 to 12.58 dB, so it was not kept. Of the 22.5 dB of MAG that the two
cells offer at slow_hot, the Q-12 coils take 4.05 dB (Ld1 1.25 dB and Ld2
1.74 dB), and with every coil lossless the same networks give 15.8 dB,
because the band keeps each cascode load at 200 to 300 Ohm against a
conjugate load of kilo-ohms. Coil and block values alone reach at most
12.85 dB with every other target dropped. The gain spread from slow_hot to
fast_cold is 11.4 dB, so 16.5 dB at slow_hot would put fast_cold near
28 dB. The slow_hot rows stay open in signoff/pending.

1.32 Noise figure at slow_hot
-----------------------------

The noise testbench gives each contributor's part of F - 1 at 140 GHz. At
slow_hot Q1 gives 2.43 and Q2 2.39, and with the 1.73 of stage 2 they
exceed the 5.31 that 8 dB allows. Three-emitter stage-1 devices took 1.5
off the two, and Lx at 48 pH is within 0.02 dB of the NF minimum, where a
larger Lx takes noise off Q2 but costs stage-1 gain, so stage 2 adds more.
A search over Lin, Le1, Cin and Lx moved NF by under 0.1 dB. NF stays open
at slow_hot.

1.33 Output compression at the cold corners
-------------------------------------------

Stage 2 compresses first, its mean current rising from 3.0 to 3.45 mA a
side at -22 dBm at fast_cold, and about a third of its output current goes
into the loss of the Q-12 output tank. A higher load line, more stage-1
degeneration and a stage-2 emitter coil each moved OP1dB by under 0.6 dB,
so OP1dB stays near 0 to +1.4 dBm against the +3 dBm that the budget
planned. IP1dB meets -24 dBm at every corner.

1.34 Stage-2 emitter coil removed
---------------------------------

Without the 20 pH stage-2 emitter coil S21 at slow_hot gains 1.8 dB, and
fast_cold stays under 26 dB. The emitter reaches ground through its
10 um strap, and every testbench now takes the stage-2 current from
that strap (l.xdut.xse3p.l1). Without the
coil's series resistance stage 2 rose from 5.84 to 6.16 mA at tt, and the
mirror was re-centred.

1.35 Cascode node over its band at fast_cold
--------------------------------------------

The three-emitter stage-1 devices need about 30 mV less VBE than the
two-emitter stage-2 devices on the same common-base rail. With vh set for
the two-emitter stage, x1 sat 51 mV over vcc/2 at fast_cold, and the
startup testbench printed 3 us there. vh was lowered 5 mV, and x1 and m2
now span -43 to +45 mV over the corners.

1.36 p1db walk steered by a coarse estimate
-------------------------------------------

The first power walk of the p1db testbench read the compression from a
DFT of linearised samples, which read 0.08 dB apart from the reduction's
spline fit. At tt it called -14 dBm uncompressed where the fit reads
1.05 dB, and a run cut there would have left the reduction to interpolate
from -40 to -14 dBm. The walk now integrates the raw samples by the
trapezoidal rule (within 0.02 dB of the fit) and needs a run under 0.95 dB
and one over 1.05 dB, so the reduction finds the 1 dB point between
neighbouring grid points.

1.37 Three-emitter pairs cannot share a centroid
------------------------------------------------

A pair of single three-emitter devices has no common centroid, and a
two-way split of three emitters is not possible. Each stage device is now
three one-emitter instances in stage 1 and two in stage 2, drawn on a
common centroid. The one-emitter card carries about 1 fF more collector
to substrate capacitance for each three emitters, because cjcp scales as
Nx to the power 0.8. On the schematic (sp testbench) S21 at 140 GHz moved
from 18.39 to 18.29 dB at tt, from 11.54 to 11.01 dB at slow_hot and from
15.37 to 14.92 dB at slow_cold, where the least S21 from 125 to 155 GHz
fell from 12.15 to 11.15 dB. A 2 x 2-emitter split of stage 1 shifted the
band down by another 5 GHz and was not taken. The band is re-centred on
the extracted core, where the wiring adds to the same nodes.

1.38 Plates that left the core
------------------------------

The core's long edges carry every coil port, two rows of 16, and each
port must lie within its strap length of its device. The 12 um plates
need 23.3 um squares with their guard rings, and with the bulk and supply
plates the core held about 30,000 um2 of plate, so the ports would have
sat 60 um or more from their devices. The bulk plates behind rsil (cb1s,
cb2s, bb1s, bb3s), the supply array and the bond damper (vd) now sit in
the top level as snola_decap, beside the core, with the same devices.
The sp and loops testbenches gave the same figures before and after the
move at tt. The arrays of cb1, cb2, v1 and v2 stay in the core, two plates
beside each of their ports.

1.39 First drawing too capacitive for the tanks
-----------------------------------------------

The first drawing put each pair in a column of seven or eight slots, with
p and n buses running its full height and the straps crossing the plate
pairs. Its extraction gave 15 to 24 fF on each RF net against the 3 to
6 fF of estimated wire load that the coils were tuned for, and S21 at
140 GHz at tt fell from 18.3 to 1.3 dB. No coil value could follow,
because the o1 tank would have needed less than the kit's least coil of
20 pH once its two 24 um straps were counted. The pairs are now 3 x 3
grids (stage 1) and cross-quads (stage 2) on the axis, every net leaves
its block on TopMetal2 with no ground metal under it, and no strap
crosses a plate. The RF nets came down to 7 to 13 fF.

1.40 Common-base base wiring and stability
------------------------------------------

With the bases brought to core ports next to their rail ports, the drawn
base paths were 23 to 78 um, which extraction gives no inductance. On
the extracted core the differential K at fast_cold fell to -231 with
10 um of base strap, and stayed above 40 with 1 um. The common-base bases
are now joined to cb1 and cb2 inside the core, and each base block is
drawn onto the inner feed of its own plate pair. On the schematic the
join costs 0.6 dB of S21 at tt (17.71 against 18.29 dB), which the 5 um
strap had added as peaking, and raises K at every corner. The final
drawing reaches the plates within 7.65 um (cb1) and 6.64 um (cb2). With
strap models of those lengths put back between the bases and their rails
in the extracted sp decks of the CI configuration (a scratch run, not a
project testbench), the least K was 52.9 (common mode, fast_cold) and S21
at 140 GHz rose 0.5 dB at tt.

1.41 Coil ports drawn apart
---------------------------

A redraw that shortened the interstage placed the v1 plates at the far
end of the core, 150 um from the o1 straps, and the bb1 label 90 um from
b1p. A coil is a small loop, and the top level models no lead between
its two ends, so each coil's two labels must sit together. The v1 and v2
plate pairs now sit at their tank straps, and bb1 and bb3 run from the
mirrors to labels beside b1 and b3.

1.42 Coils re-tuned on the extracted core
-----------------------------------------

With every strap entered at its drawn length (the o1 strap with its run
to the strap lane, the v1 lead of 21.7 um and the bb1 and bb3 risers),
the extracted core gave S21 at 140 GHz of 11.9 dB at tt with the
schematic's coils. Three re-tunes were recorded, each a Nelder-Mead
search of Lin, Lx, Ld1, Lm and Ld2 on the sp testbench at all five
corners, weighted to keep the rows met at tt and at the fast corners.
On a first drawing with 23 um straps and Le1 in place, the best gave
15.8 dB and a least S21 from 125 to 155 GHz of 11.7 dB at tt. On the
same drawing without Le1 it gave 16.2 and 12.4 dB. On the final drawing
without Le1 it gave 15.8 and 10.3 dB at tt and 12.1 and 6.3 dB at
slow_cold, with Ld1 at the kit's least coil of 20 pH, because the o1 and
v1 straps alone hold 30 pH of the tank. A fourth drawing moved the v1
plates to the v1 labels (0 um lead), so that Ld1 could rise to 34 pH,
and gave 15.98 and 10.63 dB at tt with the other coils unchanged. It
closed the notch over the o1, b3, bb3 and e3 labels, so it was not taken.
The band rows at tt and slow_cold and S21 at 140 GHz at slow_cold
therefore stay open on the extracted core, with these figures.

1.43 Stage-1 emitter coil removed
---------------------------------

On the extracted first drawing with 23 um straps, Le1 cost 0.7 dB of the
least in-band S21 at tt and 0.5 dB of NF (7.4 against 6.8 dB at tt, each
after its own re-tune), because the wiring capacitance at the Q1
emitters already degenerates the stage.
The stage-1 emitters now return to ground through their 10 um straps,
like those of stage 2, and the testbenches read the stage-1 current in
those straps (l.xdut.xse1p.l1).

1.44 Operating point at fast_hot on the extracted core
------------------------------------------------------

With the extracted core, the operating point at fast_hot failed for some
coil values, through gmin and source stepping and then the transient
operating point, although the schematic converged. Stage 1 runs at
7.4 mA there, and each one-emitter device heats by about 17 K. Raising
the DC iteration limit (itl2=1000, in the [spice] options of both
configurations) lets source stepping finish. gmin of 1e-10 and rshunt of
1 TOhm also converged, and itl1 or itl4 alone did not.

1.45 Output node of the model fitted to S22
-------------------------------------------

The first fit took the model's output node from the amplifier's S22 as a
parallel R, L and C over 120 to 160 GHz. It gave a negative L and C at
every corner (about -27 pH and -44 fF at tt), because the output is
matched through the series Cout, so its admittance falls with frequency
across the band. Only R2 is now taken from S22, as the parallel
resistance at 140 GHz. The two nodes are fitted to the measured stage
transfers, from the incident wave to the stage-1 tank o1 and from o1 to
the output, and gm2 follows from R2. Model S21 at 140 GHz then lies
within 0.04 dB of the extracted amplifier at every corner.

1.46 Stage 1 with no measurable compression
-------------------------------------------

At fast_hot the stage-1 gain fell by only 0.009 dB between the two
transient powers, and the first fit refused the run because no tanh
matched it. A stage whose gain falls by less than 0.01 dB, or rises, is
now given the compression current that falls by exactly 0.01 dB at the
higher power. That is the least that the runs can resolve, so the model
never compresses later than the transistors.

1.47 Transient powers of the model bench
----------------------------------------

The first amp_tran.sp ran both transients in a foreach loop that chose
the power with `if $run eq a`. ngspice compares numbers with eq, so both
runs took the second power and the two gains differed by exactly the
6 dB step. The two runs are now written out one after the other, and each
prints its power, which the fit reads back.

1.48 Planted interstage fault below the least MIM plate
-------------------------------------------------------

The first planted fault put Cm at a tenth of its area, 0.84 um square.
That is under the kit's least MIM width, and the extraction gave no
cap_cmim for it at all, so the fault removed Cm rather than mistuning
it. The fault now draws Cm at ten times its area, 8.41 um square, which
passes LVS in a copy and takes the model's S21 at 140 GHz at tt from
15.77 to 14.02 dB.

1.49 Model compressing early
----------------------------

The first model bench fitted each stage's tanh to the gain at output
powers of -4 and +2 dBm, as the small-signal gain would give them. A tanh
through those two points reached 1 dB of compression earlier than the
transistors. The single-tone record on the model (doc/records.md) put the
model's input 1 dB point 0.87 dB under the extracted p1db testbench at tt
and 1.13 dB under at slow_cold, against 1 dB allowed. The two runs now
sit at -10 and 0 dBm, so the lower one is nearly linear and the upper one
lies at the 1 dB point. The model's input 1 dB point is then within
0.74 dB of the extracted amplifier at every corner (doc/records.md, from
the signoff run of commit 78dccd3).

1.50 Floor under the two-tone products
--------------------------------------

The first two-tone decks on the model let ngspice choose the step by its
truncation error. The step then followed the 1 GHz beat, and the
integration error, about (w h)^2 / 12 at 0.1 ps and 140 GHz, was
modulated with it and put sidebands on 139 and 142 GHz about 65 dB under
the tones. In the long sweep of doc/records.md the third-order products
rose at a slope of about 1.5 over its lowest 14 dB. The two-tone decks of
the records and of the model bench now hold the step at 0.05 ps with
trtol, and the products fall at 3 dB/dB down to 100 dB under the tones.
The model bench's one-point OIP3 at tt moved from 10.05 to 10.01 dBm.
