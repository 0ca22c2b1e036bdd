* ======================================================================
* snola_ref.spice   Self-biased delta-VBE current reference
* ======================================================================

* The regulation loop passes vreg from snola_ref_drive to snola_ref_cell.
* The loops testbench breaks it there, so both pieces stay in this file
* and snola_ref only joins them.

* ----------------------------------------------------------------------
* Delta-VBE cell, error stages and start-up
* ----------------------------------------------------------------------
* The cell is fed from vreg. Qa senses the difference between the 1:8
* pair, Qg1 and Qg2 invert it twice and ng drives the follower, so the
* loop holds Qa and Qb at equal currents of VT ln 8 / R1. While vreg is
* under about 0.8 V, Qg1 cannot sink the rp1 current and Qg2 holds ng low,
* so the cell stays off until the start-up branch pulls n1 down.
.subckt snola_ref_cell vcc gnd vreg ng

* 1:8 cell
xra    vreg  na    gnd   rppd w=0.5u l=40u b=0         $ 20.5k, 0.43 V PTAT drop at 27 C
xrb    vreg  d     gnd   rppd w=0.5u l=40u b=0         $ equal to ra
xqa    na    d     gnd   gnd  npn13G2 Nx=1
xqb    d     d     eb    gnd  npn13G2 Nx=8              $ eight times qa, VT ln 8 across r1
xr1    eb    gnd   gnd   rppd w=0.5u l=4.8u b=0        $ 2.6k, 21 uA

* first inversion
xrp1   vcc   n1    gnd   rppd w=0.5u l=327u b=0        $ 170k, 10 uA
xqg1   n1    na    eg1   gnd  npn13G2 Nx=1
xre1   eg1   gnd   gnd   rppd w=0.5u l=4.8u b=0        $ 2.6k, holds the stage gain near 25 dB

* second inversion
xrp2   vcc   ng    gnd   rppd w=1u l=8.9u b=0          $ 2.36k, 27 uA left in qg2 at slow_cold
xqd2   ng    ng    cg2   gnd  npn13G2 Nx=2             $ keeps qg2 below 1.45 V VCE
xqg2   cg2   n1    gnd   gnd  npn13G2 Nx=2             $ no emitter resistor, so ng falls under 0.9 V when dead
xcm    ng    n1    cap_cmim w=28u l=28u                $ 1.2 pF Miller

* start-up
* The qt tail is steered by vreg against vx. While vreg is low it flows
* through qs and pulls n1 down. Once vreg passes vx, qk takes it from cg2,
* where it replaces part of the qg2 current and costs no supply current.
* No device here saturates in normal operation, because a saturated
* npn13G2 draws a false base current that grows as the time step shrinks
* and makes fine-step transients drift.
xrs    vcc   vx    gnd   rppd w=0.5u l=1308u b=0       $ 660k, 2.4 uA
xrx    vx    nx    gnd   rppd w=0.5u l=187u b=0        $ 95k, vx about 0.22 V over one VBE
xqx    nx    nx    gnd   gnd  npn13G2 Nx=1
xqt    es    nx    gnd   gnd  npn13G2 Nx=8             $ tail of 8 x rs current, twice the rp1 current
xqs    n1    vx    es    gnd  npn13G2 Nx=4              $ steers the tail into n1 while vreg is low
xqk    cg2   vreg  es    gnd  npn13G2 Nx=4              $ takes the tail once vreg has risen

.ends snola_ref_cell

* ----------------------------------------------------------------------
* Follower and output currents
* ----------------------------------------------------------------------
* iref1 is the PTAT drop of vreg over rf1. rc3 adds a CTAT share to iref3,
* with the VBE of qf across it, so that stage 2 stays flat in temperature.
.subckt snola_ref_drive vcc gnd ng vreg iref1 iref3

* follower
xrcf   vcc   cf    gnd   rppd w=2u l=5u b=0            $ 680R, keeps qf below 1.45 V VCE
xqf    cf    ng    vreg  gnd  npn13G2 Nx=4              $ drives vreg and both reference feeds

* mirror references
xrf1   vreg  iref1 gnd   rppd w=1u l=7.03u b=0         $ 1.9k, 156 uA into qm1
xrf3   vreg  iref3 gnd   rppd w=1u l=14.67u b=0        $ 3.8k, PTAT share of iref3
xrc3   ng    iref3 gnd   rppd w=1u l=35.21u b=0        $ 9.1k, CTAT share of iref3, 190 uA in all

.ends snola_ref_drive

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
.subckt snola_ref vcc gnd iref1 iref3
xcell  vcc   gnd   vreg  ng    snola_ref_cell
xdrive vcc   gnd   ng    vreg  iref1 iref3 snola_ref_drive
.ends snola_ref
