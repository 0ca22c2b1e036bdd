* ======================================================================
* snola_ref.spice   Self-biased delta-VBE current reference
* ======================================================================

* The regulation loop passes vreg from snola_ref_drive to snola_ref_cell.
* The loops testbench breaks it there, so both pieces stay in this file
* and snola_ref only joins them.

* ----------------------------------------------------------------------
* Delta-VBE cell, error stages and start-up
* ----------------------------------------------------------------------
* The cell is fed from vreg. Qa senses the difference between the 1:20
* pair, Qg1 and Qg2 invert it twice and ng drives the follower, so the
* loop holds Qa and Qb near equal currents of VT ln 20 / R1. While vreg is
* under about 0.8 V, Qg1 cannot sink the rp1 current and Qg2 holds ng low,
* so the cell stays off until the start-up branch pulls n1t, and through
* rp1b n1, down.
.subckt snola_ref_cell vcc gnd vreg ng

* 1:20 cell
* The kit draws one emitter-area error for each instance whatever its
* emitter count, so both halves of the pair are built from many instances.
xra    vreg  na    gnd   rppd w=1u l=88.7u b=0         $ 23k, 0.48 V PTAT drop at 27 C
xrb    vreg  d     gnd   rppd w=1u l=88.7u b=0         $ equal to ra
xqa1   na    d     gnd   gnd  npn13G2 Nx=1              $ eight instances, so the pair error reaching vreg is cut by four
xqa2   na    d     gnd   gnd  npn13G2 Nx=1
xqa3   na    d     gnd   gnd  npn13G2 Nx=1
xqa4   na    d     gnd   gnd  npn13G2 Nx=1
xqa5   na    d     gnd   gnd  npn13G2 Nx=1
xqa6   na    d     gnd   gnd  npn13G2 Nx=1
xqa7   na    d     gnd   gnd  npn13G2 Nx=1
xqa8   na    d     gnd   gnd  npn13G2 Nx=1
xqb1   d     d     eb    gnd  npn13G2 Nx=10             $ sixteen of 10, twenty times the area of qa
xqb2   d     d     eb    gnd  npn13G2 Nx=10
xqb3   d     d     eb    gnd  npn13G2 Nx=10
xqb4   d     d     eb    gnd  npn13G2 Nx=10
xqb5   d     d     eb    gnd  npn13G2 Nx=10
xqb6   d     d     eb    gnd  npn13G2 Nx=10
xqb7   d     d     eb    gnd  npn13G2 Nx=10
xqb8   d     d     eb    gnd  npn13G2 Nx=10
xqb9   d     d     eb    gnd  npn13G2 Nx=10
xqb10  d     d     eb    gnd  npn13G2 Nx=10
xqb11  d     d     eb    gnd  npn13G2 Nx=10
xqb12  d     d     eb    gnd  npn13G2 Nx=10
xqb13  d     d     eb    gnd  npn13G2 Nx=10
xqb14  d     d     eb    gnd  npn13G2 Nx=10
xqb15  d     d     eb    gnd  npn13G2 Nx=10
xqb16  d     d     eb    gnd  npn13G2 Nx=10
xr1    eb    gnd   gnd   rppd w=2u l=28.2u b=0         $ 3.7k, 21 uA, wide for matching

* first inversion
xrp1a  vcc   n1t   gnd   rppd w=0.5u l=379.2u b=0      $ 195k, the start-up pulls n1t
xrp1b  n1t   n1    gnd   rppd w=0.5u l=58.1u b=0       $ 30k, 7 uA, holds n1t over vx
xqg1   n1    na    eg1   gnd  npn13G2 Nx=1             $ first inversion, same density as qa
xre1   eg1   gnd   gnd   rppd w=0.5u l=2.26u b=0       $ 1.3k, keeps na under n1 and the stage gain near 25 dB

* second inversion
xrp2   vcc   ng    gnd   rppd w=1u l=6.89u b=0         $ 1.85k, leaves qg2 its current at slow_cold after rc3 and the tail
xqd2   ng    ng    cg2   gnd  npn13G2 Nx=8             $ keeps qg2 below 1.45 V VCE, and cg2 over vreg for qk
xqg2   cg2   n1    gnd   gnd  npn13G2 Nx=1             $ one emitter holds n1 over na, no emitter resistor so ng falls when dead
xcm    ng    nz    cap_cmim w=28u l=28u                $ 1.2 pF Miller
xrz    nz    n1    gnd   rppd w=1u l=11.3u b=0         $ 3k, its zero keeps the loop over 80 deg

* start-up
* The tail is steered by vreg against vx, about 0.2 V over one VBE. While
* vreg is low it flows through qs and pulls n1t down, and n1 follows
* through rp1b, which starves qg2. Once vreg passes vx, qk takes it from
* cg2, where it replaces part of the qg2 current and costs no supply
* current. The tail is an rppd and qs pulls n1t rather than n1, so no
* device here saturates in normal operation, because a saturated npn13G2
* draws a false base current that grows as the time step shrinks.
xrs    vcc   vx    gnd   rppd w=0.5u l=1557u b=0       $ 800k, 2 uA
xrx    vx    nx    gnd   rppd w=0.5u l=214u b=0        $ 110k, vx 0.22 V over one VBE
xqx    nx    nx    gnd   gnd  npn13G2 Nx=1             $ one VBE under vx, the tail reference
xrt    es    gnd   gnd   rppd w=0.5u l=23.1u b=0       $ 12k, 16 uA while dead, over the rp1a current
xqs    n1t   vx    es    gnd  npn13G2 Nx=4             $ steers the tail into n1t while vreg is low
xqk    cg2   vreg  es    gnd  npn13G2 Nx=4             $ takes the tail once vreg has risen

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
xrf1   vreg  iref1 gnd   rppd w=1u l=7.03u b=0         $ 1.9k, 146 uA into qm1
xrf3   vreg  iref3 gnd   rppd w=1u l=34.55u b=0        $ 9.0k, PTAT share of iref3
xrc3   ng    iref3 gnd   rppd w=1u l=23.72u b=0        $ 6.2k, CTAT share of iref3, holds stage 2 flat

.ends snola_ref_drive

* ----------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------
.subckt snola_ref vcc gnd iref1 iref3
xcell  vcc   gnd   vreg  ng    snola_ref_cell
xdrive vcc   gnd   ng    vreg  iref1 iref3 snola_ref_drive
.ends snola_ref
