* ======================================================================
* coil.spice   Lumped coil and line models
* ======================================================================

* ----------------------------------------------------------------------
* coil: series L and R, winding capacitance at each end
* ----------------------------------------------------------------------
* R is set so that the series branch has wL/R = 12 at 140 GHz. L must lie
* between 20 and 120 pH so that the self-resonance stays above 240 GHz.
.subckt coil a b gnd l=50p
.param rser = {2*3.14159265358979*140e9*l/12}
.param cwind = {0.03e-15*l/1e-12}
l1    a  m    {l}
r1    m  b    {rser}
ca    a  gnd  {cwind}
cb    b  gnd  {cwind}
.ends coil

* ----------------------------------------------------------------------
* line: one pi-section, series Q of 12 at 140 GHz
* ----------------------------------------------------------------------
.subckt line a b gnd l=50p c=20f
.param rser = {2*3.14159265358979*140e9*l/12}
l1    a  m    {l}
r1    m  b    {rser}
ca    a  gnd  {c/2}
cb    b  gnd  {c/2}
.ends line

* ----------------------------------------------------------------------
* strap: core metal strap to a coil port, series L and R only
* ----------------------------------------------------------------------
* About 0.7 pH/um for a 4 um top-metal strap over the ground plane. Its
* capacitance comes with the core's extraction, which gives no
* inductance, so this part stays in the top level.
.subckt strap a b len=10u
.param lstrap = {0.7e-12*len/1e-6}
.param rser   = {2*3.14159265358979*140e9*lstrap/12}
l1    a  m    {lstrap}
r1    m  b    {rser}
.ends strap
