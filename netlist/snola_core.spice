* ======================================================================
* snola_core.spice   Drawn core: both cascode stages and mirrors
* ======================================================================

.subckt snola_core inp inn b1p b1n e1p e1n c1p c1n x1p x1n o1p o1n
+ b3p b3n e3p e3n o2p o2n outp outn b2p b2n b4p b4n cb1 cb2
+ bb1 bb3 iref1 iref3 vb2 vcc gnd

* ----------------------------------------------------------------------
* Stage 1 and stage 2 cascodes
* ----------------------------------------------------------------------
xq1p   c1p   b1p   e1p   gnd  npn13G2 Nx=3          $ three emitters at 2.5 mA, F - 1 0.9 lower than two at slow_hot
xq1n   c1n   b1n   e1n   gnd  npn13G2 Nx=3
xq2p   o1p   b2p   x1p   gnd  npn13G2 Nx=3          $ same as Q1, F - 1 0.6 lower than two at slow_hot
xq2n   o1n   b2n   x1n   gnd  npn13G2 Nx=3

xq3p   m2p   b3p   e3p   gnd  npn13G2 Nx=2          $ two emitters at 3.0 mA, higher fT than four
xq3n   m2n   b3n   e3n   gnd  npn13G2 Nx=2
xq4p   o2p   b4p   m2p   gnd  npn13G2 Nx=2          $ same device and current as Q3
xq4n   o2n   b4n   m2n   gnd  npn13G2 Nx=2

* DC blocks
xcinp  inp   b1p   cap_cmim w=23.04u l=23.04u       $ 800 fF, DC block, -j1.4R at 140 GHz
xcinn  inn   b1n   cap_cmim w=23.04u l=23.04u       $ 800 fF
xcmp   o1p   b3p   cap_cmim w=2.66u l=2.66u         $ 11 fF, series arm of the interstage
xcmn   o1n   b3n   cap_cmim w=2.66u l=2.66u         $ 11 fF
xcoutp o2p   outp  cap_cmim w=2.53u l=2.53u         $ 10 fF, series arm of the output match
xcoutn o2n   outn  cap_cmim w=2.53u l=2.53u         $ 10 fF

* ----------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------
* Qm1 and Qm3 run one emitter at about an eighth of the stage density.
* Each emitter rppd is sized from the simulated VBE difference at tt,
* which holds emitter resistance, self-heating and the stage base current.
* The stage currents are set about 4 and 7 % under nominal at tt. The
* corners move them by -21 to +31 %, mostly through the emitter
* resistance of the two-emitter stage devices, and the fast corners must
* stay under 1.3 times nominal.
xqm1   iref1 iref1 em1   gnd  npn13G2 Nx=1
xrem1  em1   gnd   gnd   rppd w=2u l=3.057u b=0        $ 420R, 5.0 mA in stage 1 at tt
xrbb1  iref1 bb1   gnd   rppd w=1u l=1.54u b=0         $ 470R, 1.2 ns with the bb1 cap

xqm3   iref3 iref3 em3   gnd  npn13G2 Nx=1
xrem3  em3   gnd   gnd   rppd w=2u l=3.895u b=0        $ 540R, 6.0 mA in stage 2 at tt
xrbb3  iref3 bb3   gnd   rppd w=1u l=1.54u b=0         $ 470R, 1.1 ns with the bb3 cap

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------
* common-base rails, one rsil a stage
* Each rail cap abuts its common-base pair. The bases reach it through
* 5 um straps, which the top level models between b2p/b2n and cb1 and
* between b4p/b4n and cb2, because extraction gives no inductance.
xrcb1  vb2   cb1   gnd   rsil w=1u l=1.57u b=0      $ 20R, keeps the two rails from one high-Q loop
xccb1  cb1   gnd   cap_cmim w=38.24u l=38.24u       $ 2.2 pF, under 0.6R at 140 GHz
xrcb2  vb2   cb2   gnd   rsil w=1u l=1.57u b=0      $ 20R, own rail for stage 2
xccb2  cb2   gnd   cap_cmim w=38.24u l=38.24u       $ 2.2 pF

* mirror outputs
xcbb1  bb1   gnd   cap_cmim w=25.77u l=25.77u       $ 1.0 pF, AC ground for the cold ends of Lin
xcbb3  bb3   gnd   cap_cmim w=25.77u l=25.77u       $ 1.0 pF

* supply
xcvrf  vcc   gnd   cap_cmim w=36.46u l=36.46u       $ 2.0 pF, RF return of the load coils
xrvd   vcc   vd    gnd   rsil w=4u l=3.29u b=0      $ 8R, damps the 1 nH bond, 18R peak at 1.6 GHz
xcvd   vd    gnd   cap_cmim w=81.60u l=81.60u       $ 10.0 pF, bulk, behind rvd

.ends snola_core
