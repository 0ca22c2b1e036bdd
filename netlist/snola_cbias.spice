* ======================================================================
* snola_cbias.spice   Common-base bias rail vb2 = vcc/2 + VBE
* ======================================================================

* vb2 is a shunt regulator. An rppd pull-up sources the common-base base
* currents and a stacked sink takes the rest. The sink follows the
* pull-up current through rff and is trimmed by an error pair that
* compares vb2 less a replica VBE with vcc/2. The pieces are separate
* subcircuits so that the loops testbench can break vb2 and g.

* ----------------------------------------------------------------------
* Sense: vcc/2, replica VBE, error pair and feeds
* ----------------------------------------------------------------------
* The pair runs qp at 40 times the emitter area of qn. Its offset of
* VT ln 40 is PTAT like the difference between the replica VBE and the
* common-base VBE at their densities, so the cascode nodes hold vcc/2
* over temperature.
.subckt snola_cbias_sense vcc gnd vb2 tb md

* vcc/2
xrh1   vcc   vh    gnd   rppd w=0.5u l=362.1u b=0      $ 184k, vh 38 mV over vcc/2, centres the cascode nodes over the corners
xrh2   vh    gnd   gnd   rppd w=0.5u l=385u b=0        $ 200k

* replica VBE
xqr    vb2   vb2   er    gnd  npn13G2 Nx=1             $ replica of the common-base VBE
xrr    er    gnd   gnd   rppd w=0.5u l=100u b=0        $ 51k, 26 uA

* error pair
xrcn   vb2   cn    gnd   rppd w=0.5u l=60u b=0         $ 31k, keeps qn below 1.45 V VCE
xqn    cn    er    t     gnd  npn13G2 Nx=1
xqp1   mdt   vh    t     gnd  npn13G2 Nx=10             $ four of 10, 40 x the area of qn
xqp2   mdt   vh    t     gnd  npn13G2 Nx=10
xqp3   mdt   vh    t     gnd  npn13G2 Nx=10
xqp4   mdt   vh    t     gnd  npn13G2 Nx=10
xrt    t     gnd   gnd   rppd w=0.5u l=48u b=0         $ 25k, 25 uA tail

* upper base divider
* Two diodes under r1 put tb at 2 VBE with under 1.6k source resistance.
xr1    vb2   tb    gnd   rppd w=1u l=50u b=0           $ 13k
xqq1   tb    tb    q     gnd  npn13G2 Nx=1             $ first of two diodes, tb at 2 VBE
xqq2   q     q     gnd   gnd  npn13G2 Nx=1             $ second diode

* sink feed
* The pair takes its current at mdt, above md, so that qp keeps its
* collector over vh at fast_hot, where md is only two VBE.
xrff   vb2   mdt   gnd   rppd w=0.5u l=65.9u b=0       $ 34k, 20 x (vb2 - 2 VBE) / 36k tracks the pull-up
xrffm  mdt   md    gnd   rppd w=0.5u l=15.3u b=0       $ 8k, more costs the g loop its margin at fast_cold

.ends snola_cbias_sense

* ----------------------------------------------------------------------
* Pull-up, stacked sink and its mirror diode
* ----------------------------------------------------------------------
.subckt snola_cbias_sink vcc gnd vb2 tb md g

* pull-up
xrpu   vcc   vb2   gnd   rppd w=2u l=10.8u b=0         $ 1.4k, 59 uA sink left at slow_cold

* stack
xqt    vb2   tb    s     gnd  npn13G2 Nx=10            $ low density lifts s to VBE plus 30 mV
xqb1   s     g     gnd   gnd  npn13G2 Nx=10             $ two of 10 share the sink, at low density
xqb2   s     g     gnd   gnd  npn13G2 Nx=10

* mirror input, 1:20
xqx    md    md    mdc   gnd  npn13G2 Nx=1             $ keeps qd below 1.45 V VCE
xqd    mdc   g     gnd   gnd  npn13G2 Nx=1             $ mirror input, one emitter against the 20 of the sink

.ends snola_cbias_sink

* ----------------------------------------------------------------------
* Mirror base follower
* ----------------------------------------------------------------------
.subckt snola_cbias_follower vb2 gnd md g
xrhc   vb2   hc    gnd   rppd w=0.5u l=19.5u b=0       $ 10k, keeps qh below 1.45 V VCE
xqh    hc    md    g     gnd  npn13G2 Nx=1             $ base follower, holds g under 2k
xrbl   g     gnd   gnd   rppd w=0.5u l=80u b=0         $ 41k, 19 uA holds g under 2k
.ends snola_cbias_follower

* ----------------------------------------------------------------------
* Common-base bias
* ----------------------------------------------------------------------
.subckt snola_cbias vcc gnd vb2
xsense vcc   gnd   vb2   tb    md    snola_cbias_sense
xsink  vcc   gnd   vb2   tb    md    g     snola_cbias_sink
xfollow vb2  gnd   md    g     snola_cbias_follower
.ends snola_cbias
