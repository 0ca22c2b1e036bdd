====================================
SNOLA 140 GHz differential LNA
====================================

1 Description
=============

SNOLA is a two-stage differential cascode low-noise amplifier for
140 GHz in IHP SG13G2. The first stage resonates its cascode node with a
series coil Lx between the common-emitter collector and the common-base
emitter, so the common-base device adds less noise and steals less gain.
The second stage is a plain cascode tuned above the first to flatten the
band. A self-biased delta-VBE reference sets every current, through
rppd-fed diode mirrors for the common-emitter bases and a sinking rail
vb2 = vcc/2 + VBE for the common-base bases. Coils and lines are lumped
models with a series Q of 12 at 140 GHz and lie outside the drawn core.

Every figure in this datasheet comes from the schematic with estimated
wire loads and strap inductance. The core is not drawn yet, so no figure
is extracted, and the behavioural model is not built yet.

2 Ports
=======

The ports of the top-level subcircuit snola are listed below. The RF
ports are AC-coupled on chip.

======== ========= ==============================================
Port     Direction Description
======== ========= ==============================================
inp, inn in        RF input, 100 Ohm differential
outp,    out       RF output into 100 Ohm differential
outn
vcc      supply    2.375 to 2.625 V
gnd      supply    Ground and substrate
======== ========= ==============================================

3 Operating conditions
======================

The amplifier is judged at the five corners below, with the kit's HBT,
rppd and MIM corner sections.

=========== ======== ===== ======= ==================
Corner      Process  vcc   Temp    res, cap, hbt
=========== ======== ===== ======= ==================
tt          tt       2.5   27 C    typ
slow_hot    ss       2.375 85 C    wcs
slow_cold   ss       2.375 -40 C   wcs
fast_cold   ff       2.625 -40 C   bcs
fast_hot    ff       2.625 85 C    bcs
=========== ======== ===== ======= ==================

4 Performance
=============

PERFORMANCE

5 Bias
======

BIAS

6 Curves
========

The curves below were made by ``make plots``, which runs the sp and
noise testbenches at tt and plots them with doc/plot_curves.py.

.. image:: curves_tt.png

7 Open items
============

OPEN
