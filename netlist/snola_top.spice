* ======================================================================
* snola_top.spice   SNOLA top level: core, bias, plates, straps and coils
* ======================================================================

* The cells, the coil and strap models and the plates are defined in
* snola.spice. Decks that take the cells from elsewhere, such as the
* model bench on the extracted core, include this file on its own.

.subckt snola inp inn outp outn vcc gnd

* ----------------------------------------------------------------------
* Core, bias and plates
* ----------------------------------------------------------------------
xcore  inp   inn   b1p   b1n   e1p   e1n   c1p   c1n   x1p   x1n
+      o1p   o1n   b3p   b3n   e3p   e3n   o2p   o2n   outp outn
+      cb1   cb2
+      bb1   bb3   iref1 iref3 vb2   v1    v2    vcc   gnd   snola_core
xref   vcc   gnd   iref1 iref3 snola_ref
xcbias vcc   gnd   vb2   snola_cbias
xdecap vcc   cb1   cb2   bb1   bb3   gnd   snola_decap

* ----------------------------------------------------------------------
* Straps
* ----------------------------------------------------------------------
* Each strap is the top-metal wire from its device block to the core
* port, at the length that layout/snola_core.py prints, plus the side
* runs of the same net inside the core. Extraction gives their
* capacitance and no inductance, so their inductance sits here. The
* risers of bb1 and bb3 join the cold ends of the p and n coils inside
* the core and carry the differential coil current, so each side takes
* its own arm. Runs that feed Cm or the Q3 bases are left out, because
* they sit in series with a small capacitor, not with a coil, and so are
* the 3.8 um and 5 um runs of the inp and outp labels.
xsb1p  b1p   b1pc   strap len=9.3u     $ 3.8 um strap, 5.5 um run
xsl1p  bb1   bb1pc  strap len=25.8u    $ 25.8 um up from the mirror feed
xsb1n  b1n   b1nc   strap len=11.8u    $ 3.8 um strap, 8.0 um run
xsl1n  bb1   bb1nc  strap len=44.2u    $ 44.2 um down

xse1p  e1p   gnd    strap len=10u      $ drawn 10 um, Q1 emitters to ground
xse1n  e1n   gnd    strap len=10u

xsc1p  c1p   c1pc   strap len=15u      $ drawn 15 um
xsx1p  x1p   x1pc   strap len=24.9u    $ 15 um strap, 9.9 um run
xsc1n  c1n   c1nc   strap len=15u
xsx1n  x1n   x1nc   strap len=23.4u    $ 15 um strap, 8.4 um run
xso1p  o1p   o1pc   strap len=22.1u    $ 15 um strap, 7.1 um run
xsv1p  v1    v1pc   strap len=21.7u    $ v1 plate feed to its label, behind the inner cb1 plate
xso1n  o1n   o1nc   strap len=24.6u    $ 15 um strap, 9.6 um run
xsv1n  v1    v1nc   strap len=21.7u

xsb3p  b3p   b3pc   strap len=15u      $ drawn 15 um, the Cm to Q3 run left out
xsl3p  bb3   bb3pc  strap len=27.7u    $ half the 55 um riser between the labels
xsb3n  b3n   b3nc   strap len=15u
xsl3n  bb3   bb3nc  strap len=27.7u
xse3p  e3p   gnd    strap len=10u      $ drawn 10 um, Q3 emitters to ground
xse3n  e3n   gnd    strap len=10u
xso2p  o2p   o2pc   strap len=22.3u    $ 15 um strap, 7.3 um run
xsv2p  v2    v2pc   strap len=1u       $ label on the v2 plate landing
xso2n  o2n   o2nc   strap len=20.8u    $ 15 um strap, 5.8 um run
xsv2n  v2    v2nc   strap len=1u

* ----------------------------------------------------------------------
* Stage 1 coils
* ----------------------------------------------------------------------
* Every coil value comes from a search on the extracted core at all five
* corners, with each strap at its drawn length. The stage-1 emitters
* return to ground through their 10 um straps alone, like those of
* stage 2.
xlinp  b1pc   bb1pc  gnd   coil l=24.6p       $ shunt arm of the input match
xlinn  b1nc   bb1nc  gnd   coil l=24.6p
xlxp   c1pc   x1pc   gnd   coil l=55.0p       $ cascode node
xlxn   c1nc   x1nc   gnd   coil l=55.0p
xld1p  o1pc   v1pc   gnd   coil l=20.5p       $ stage 1 tank, near the least coil because its straps hold 30 pH
xld1n  o1nc   v1nc   gnd   coil l=20.5p

* ----------------------------------------------------------------------
* Stage 2 coils
* ----------------------------------------------------------------------
xlmp   b3pc   bb3pc  gnd   coil l=59.3p       $ bias feed and interstage shunt
xlmn   b3nc   bb3nc  gnd   coil l=59.3p
xld2p  o2pc   v2pc   gnd   coil l=33.5p       $ stage 2 tank and output match
xld2n  o2nc   v2nc   gnd   coil l=33.5p

.ends snola
