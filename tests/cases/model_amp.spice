* ======================================================================
* model_amp.spice   Ideal two-stage amplifier of known parameters
* ======================================================================
*
* Stands in for the cells and top level that bench/model.sh includes,
* with the nodes and straps that the amplifier decks probe. Each stage
* is the model's own law: a tanh transconductance into a parallel R, L
* and C. The tank resistors make the only noise, 4kT/R at 27 C, so the
* fit must return in1 = sqrt(4 k 300.15 / r1) and the same for stage 2.
* gm1 is the DC transconductance of a pair at the stage-1 current that
* the straps carry, I1 / (4 VT) at 27 C, as the fit assumes.

.param vt_27  = {1.380649e-23*300.15/1.602176634e-19}
.param i_s1   = 5m
.param i_s2   = 6m
.param gm1_k  = {i_s1/(4*vt_27)}
.param isat1_k = 7m
.param r1_k   = 150
.param l1_k   = 33p
.param c1_k   = 40f
.param gm2_k  = 40m
.param isat2_k = 20m
.param r2_k   = 60
.param l2_k   = 20p
.param c2_k   = 70f

.subckt strap a b
l1     a     b     1p
.ends strap

.subckt snola inp inn outp outn vcc gnd
rin    inp   inn   100   noisy=0

* stage 1 into o1p, with o1n held at ground
vo1n   o1n   gnd   0
b1     gnd   o1p   i = {isat1_k}*tanh({gm1_k}*v(inp,inn)/{isat1_k})
r1     o1p   gnd   {r1_k}
l1     o1p   gnd   {l1_k}
c1     o1p   gnd   {c1_k}

* stage 2 across the output
b2     outn  outp  i = {isat2_k}*tanh({gm2_k}*v(o1p,o1n)/{isat2_k})
r2     outp  outn  {r2_k}
l2     outp  outn  {l2_k}
c2     outp  outn  {c2_k}

* stage currents through the straps that the decks read, half a side
is1p   vcc   s1p   {i_s1/2}
xse1p  s1p   gnd   strap
is1n   vcc   s1n   {i_s1/2}
xse1n  s1n   gnd   strap
is3p   vcc   s3p   {i_s2/2}
xse3p  s3p   gnd   strap
is3n   vcc   s3n   {i_s2/2}
xse3n  s3n   gnd   strap
.ends snola
