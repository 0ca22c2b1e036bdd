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
A step of 0.8 ps is refused by the reduction (under ten points a cycle),
and 0.6 ps and a relaxed reltol both move the gain of the compressed runs
enough to shift the 1 dB point across a grid point. The walk needs three
runs where the first compressed run lands clear of 1 dB and four where it
lands within 0.05 dB of it, as at tt, where the extra run at -10 dBm costs
most of the 233 s.
