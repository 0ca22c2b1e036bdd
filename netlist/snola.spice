* ======================================================================
* snola.spice   SNOLA top level with coils and straps
* ======================================================================

.include coil.spice
.include snola_core.spice
.include snola_ref.spice
.include snola_cbias.spice
.include snola_decap.spice
.include snola_wires.spice

.subckt snola inp inn outp outn vcc gnd

* ----------------------------------------------------------------------
* Core, bias, plates and wire loads
* ----------------------------------------------------------------------
xcore  inp   inn   b1p   b1n   e1p   e1n   c1p   c1n   x1p   x1n
+      o1p   o1n   b3p   b3n   e3p   e3n   o2p   o2n   outp outn
+      cb1   cb2
+      bb1   bb3   iref1 iref3 vb2   v1    v2    vcc   gnd   snola_core
xref   vcc   gnd   iref1 iref3 snola_ref
xcbias vcc   gnd   vb2   snola_cbias
xdecap vcc   cb1   cb2   bb1   bb3   gnd   snola_decap
xwires inp   inn   b1p   b1n   e1p   e1n   c1p   c1n   x1p   x1n
+      o1p   o1n   b3p   b3n   e3p   e3n   o2p   o2n   outp outn
+      gnd   snola_wires

* ----------------------------------------------------------------------
* Straps
* ----------------------------------------------------------------------
* Each core port that meets a coil has a top-metal strap to it. The
* stage-1 emitter straps are held to 10 um because they add to Le, the
* others are planned at 15 um. The o1, o2 and vcc straps are part of the
* tanks, so they must be drawn to length.
xsb1p  b1p   b1pc   strap len=15u
xsl1p  bb1   bb1pc  strap len=15u
xsb1n  b1n   b1nc   strap len=15u
xsl1n  bb1   bb1nc  strap len=15u

xse1p  e1p   e1pc   strap len=10u
xse1n  e1n   e1nc   strap len=10u
xsc1p  c1p   c1pc   strap len=15u
xsx1p  x1p   x1pc   strap len=15u
xsc1n  c1n   c1nc   strap len=15u
xsx1n  x1n   x1nc   strap len=15u
xso1p  o1p   o1pc   strap len=15u
xsv1p  v1    v1pc   strap len=15u
xso1n  o1n   o1nc   strap len=15u
xsv1n  v1    v1nc   strap len=15u
xsb3p  b3p   b3pc   strap len=15u
xsl3p  bb3   bb3pc  strap len=15u
xsb3n  b3n   b3nc   strap len=15u
xsl3n  bb3   bb3nc  strap len=15u
xso2p  o2p   o2pc   strap len=15u
xsv2p  v2    v2pc   strap len=15u
xso2n  o2n   o2nc   strap len=15u
xsv2n  v2    v2nc   strap len=15u

* ----------------------------------------------------------------------
* Stage 1 coils
* ----------------------------------------------------------------------
* Every value is set at slow_hot with stage 1 at 5.96 mA, where the gain
* is least, and checked at the other corners.
xlinp  b1pc   bb1pc  gnd   coil l=55p       $ shunt arm of the input match
xlinn  b1nc   bb1nc  gnd   coil l=55p
xle1p  e1pc   gnd    gnd   coil l=20p       $ least coil, sets Re(Zin) near 50R with the strap
xle1n  e1nc   gnd    gnd   coil l=20p
xlxp   c1pc   x1pc   gnd   coil l=48p       $ cascode node, least NF at slow_hot
xlxn   c1nc   x1nc   gnd   coil l=48p
xld1p  o1pc   v1pc   gnd   coil l=35p       $ stage 1 tank
xld1n  o1nc   v1nc   gnd   coil l=35p

* ----------------------------------------------------------------------
* Stage 2 coils
* ----------------------------------------------------------------------
* The stage-2 emitter has no coil, because 20 pH costs 1.8 dB at slow_hot
* and the fast_cold gain stays under 26 dB without it. The testbenches
* read the stage-2 current in its ground strap.
xlmp   b3pc   bb3pc  gnd   coil l=53p       $ bias feed and interstage shunt
xlmn   b3nc   bb3nc  gnd   coil l=53p
xse3p  e3p    gnd    strap len=10u
xse3n  e3n    gnd    strap len=10u
xld2p  o2pc   v2pc   gnd   coil l=37p       $ stage 2 tank and output match
xld2n  o2nc   v2nc   gnd   coil l=37p

.ends snola
