* ======================================================================
* snola_core.spice   Drawn core: both cascode stages and mirrors
* ======================================================================

.subckt snola_core inp inn b1p b1n e1p e1n c1p c1n x1p x1n o1p o1n
+ b3p b3n e3p e3n o2p o2n outp outn cb1 cb2
+ bb1 bb3 iref1 iref3 vb2 v1 v2 vcc gnd

* ----------------------------------------------------------------------
* Stage 1 and stage 2 cascodes
* ----------------------------------------------------------------------
* Every stage device is split into one-emitter instances, so that each
* pair can be drawn on a common centroid, three a side in stage 1 and two
* in stage 2. Each instance draws its own emitter area.
xq1pa  c1p   b1p   e1p   gnd  npn13G2 Nx=1          $ three emitters at 2.6 mA, F - 1 0.9 lower than two at slow_hot
xq1pb  c1p   b1p   e1p   gnd  npn13G2 Nx=1
xq1pc  c1p   b1p   e1p   gnd  npn13G2 Nx=1
xq1na  c1n   b1n   e1n   gnd  npn13G2 Nx=1
xq1nb  c1n   b1n   e1n   gnd  npn13G2 Nx=1
xq1nc  c1n   b1n   e1n   gnd  npn13G2 Nx=1
xq2pa  o1p   cb1   x1p   gnd  npn13G2 Nx=1          $ same as Q1, F - 1 0.6 lower than two at slow_hot
xq2pb  o1p   cb1   x1p   gnd  npn13G2 Nx=1
xq2pc  o1p   cb1   x1p   gnd  npn13G2 Nx=1
xq2na  o1n   cb1   x1n   gnd  npn13G2 Nx=1
xq2nb  o1n   cb1   x1n   gnd  npn13G2 Nx=1
xq2nc  o1n   cb1   x1n   gnd  npn13G2 Nx=1

xq3pa  m2p   b3p   e3p   gnd  npn13G2 Nx=1          $ two emitters at 3.0 mA, higher fT than four
xq3pb  m2p   b3p   e3p   gnd  npn13G2 Nx=1
xq3na  m2n   b3n   e3n   gnd  npn13G2 Nx=1
xq3nb  m2n   b3n   e3n   gnd  npn13G2 Nx=1
xq4pa  o2p   cb2   m2p   gnd  npn13G2 Nx=1          $ same device and current as Q3
xq4pb  o2p   cb2   m2p   gnd  npn13G2 Nx=1
xq4na  o2n   cb2   m2n   gnd  npn13G2 Nx=1
xq4nb  o2n   cb2   m2n   gnd  npn13G2 Nx=1

* DC blocks
* The top plate is listed first. Cin has its bottom plate, which carries
* most of the substrate capacitance, on the source side.
xcinp  b1p   inp   cap_cmim w=23.04u l=23.04u       $ 800 fF, DC block, -j1.4R at 140 GHz
xcinn  b1n   inn   cap_cmim w=23.04u l=23.04u       $ 800 fF
xcmp   o1p   b3p   cap_cmim w=2.66u l=2.66u         $ 11 fF, series arm of the interstage
xcmn   o1n   b3n   cap_cmim w=2.66u l=2.66u         $ 11 fF
xcoutp o2p   outp  cap_cmim w=2.53u l=2.53u         $ 10 fF, series arm of the output match
xcoutn o2n   outn  cap_cmim w=2.53u l=2.53u         $ 10 fF

* ----------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------
* Each mirror is four one-emitter instances, because the kit draws one
* emitter-area error per instance and one device would set both sides of
* its stage. They run at about a thirtieth of the stage density, and the
* emitter rppd is sized from the simulated stage currents at tt.
* The bases take their current through rbm, so the mirror input rises by
* the base current times rbm. That lifts the stage currents where beta is
* low, at slow_hot, which offsets the wcs emitter resistance of the stage
* devices. The stage base currents flow through rbb and not rbm. The
* capacitor across rbm keeps the mirror from looking inductive to the
* common mode through bb1 and bb3.
xqm1a  iref1 mb1   em1   gnd  npn13G2 Nx=1          $ one of four, each with its own area draw
xqm1b  iref1 mb1   em1   gnd  npn13G2 Nx=1
xqm1c  iref1 mb1   em1   gnd  npn13G2 Nx=1
xqm1d  iref1 mb1   em1   gnd  npn13G2 Nx=1
xrbm1a iref1 rm1a  gnd   rppd w=0.5u l=58.3u b=0       $ 120k in four straight bars, 0.2 uA base current at tt
xrbm1b rm1a  rm1b  gnd   rppd w=0.5u l=58.3u b=0
xrbm1c rm1b  rm1c  gnd   rppd w=0.5u l=58.3u b=0
xrbm1d rm1c  mb1   gnd   rppd w=0.5u l=58.3u b=0
xcbm1  iref1 mb1   cap_cmim w=18.2u l=18.2u          $ 0.5 pF, a plain diode above 3 MHz
xrem1  em1   gnd   gnd   rppd w=2u l=4.29u b=0         $ 590R, 5.3 mA in stage 1 at tt
xrbb1  iref1 bb1   gnd   rppd w=1u l=1.54u b=0         $ 470R, under 5 mV of base-current drop

xqm3a  iref3 mb3   em3   gnd  npn13G2 Nx=1          $ one of four
xqm3b  iref3 mb3   em3   gnd  npn13G2 Nx=1
xqm3c  iref3 mb3   em3   gnd  npn13G2 Nx=1
xqm3d  iref3 mb3   em3   gnd  npn13G2 Nx=1
xrbm3a iref3 rm3a  gnd   rppd w=0.5u l=58.3u b=0       $ 150k in five straight bars, holds stage 2 within 5 % at slow_hot
xrbm3b rm3a  rm3b  gnd   rppd w=0.5u l=58.3u b=0
xrbm3c rm3b  rm3c  gnd   rppd w=0.5u l=58.3u b=0
xrbm3d rm3c  rm3d  gnd   rppd w=0.5u l=58.3u b=0
xrbm3e rm3d  mb3   gnd   rppd w=0.5u l=58.3u b=0
xcbm3  iref3 mb3   cap_cmim w=18.2u l=18.2u          $ 0.5 pF
xrem3  em3   gnd   gnd   rppd w=2u l=3.88u b=0         $ 535R, 6.0 mA in stage 2 at tt
xrbb3  iref3 bb3   gnd   rppd w=1u l=1.54u b=0         $ 470R

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
* Every plate is a cap_rfcmim, drawn as the MIM PCell with its guard ring,
* so that its plate and feed inductance is simulated and survives
* extraction. Each feed is drawn at the kit's widest, w - 1.2 um, because
* the feed inductance falls with its width.
*
* Only the common mode sees these nodes, and with the plain plates of
* the first build its Rollett K fell to -27 at tt. The RF ground of each
* common-base rail and load return is therefore an array of 12 um plates,
* each about 7 pH and series resonant near 120 GHz, drawn two a side. The
* cb1 and cb2 plates stand over and under their common-base pairs, and the
* v1 and v2 plates near their labels. The bulk plates behind rsil and
* the supply plates sit in the top level (snola_decap), because the
* core's long edges are taken by the coil ports.
*
* The load coils of stage 1 and stage 2 return to their own rails v1 and
* v2, each with its own array and a 3 Ohm rsil to vcc. With one shared
* vcc node the common mode tolerated only about 1 pH between the vcc port
* and its array (K_cm 0.3 at fast_cold with 1.5 pH), and the split rails
* tolerate 5 pH in front of every array.

* common-base rails, one rsil a stage
* The common-base bases sit on their rails inside the core, drawn within
* 7.7 um of the inner feeds of their plates. Extraction gives that path
* no inductance. Strap models of the drawn lengths put back into the
* extracted sp decks kept K above 50 at every corner.
xrcb1  vb2   cb1   gnd   rsil w=1u l=1.57u b=0                      $ 20R, keeps the two rails from one high-Q loop
xccb1a cb1   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u         $ 0.22 pF, RF ground of the rail
xccb1b cb1   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xccb1c cb1   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xccb1d cb1   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u

xrcb2  vb2   cb2   gnd   rsil w=1u l=1.57u b=0                      $ 20R, own rail for stage 2
xccb2a cb2   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u         $ 0.22 pF, RF ground of the rail
xccb2b cb2   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xccb2c cb2   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xccb2d cb2   gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u

* load returns
xrv1   vcc   v1    gnd   rsil w=8u l=2.14u b=0                      $ 3R, stage-1 load return, 15 mV at 5 mA
xcv1a  v1    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u         $ 0.22 pF, RF return of Ld1
xcv1b  v1    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcv1c  v1    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcv1d  v1    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u

xrv2   vcc   v2    gnd   rsil w=8u l=2.14u b=0                      $ 3R, stage-2 load return, 18 mV at 6 mA
xcv2a  v2    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u         $ 0.22 pF, RF return of Ld2
xcv2b  v2    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcv2c  v2    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u
xcv2d  v2    gnd   gnd   cap_rfcmim w=12u l=12u wfeed=10.8u

.ends snola_core
