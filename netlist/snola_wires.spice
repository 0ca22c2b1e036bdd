* ======================================================================
* snola_wires.spice   Estimated wire loads of the undrawn core
* ======================================================================

* Plain capacitors to ground, one a core RF node, for a 250 x 200 um core
* with each device placed at its port. They stand in for extraction and
* leave the top level once the core is drawn.

.subckt snola_wires inp inn b1p b1n e1p e1n c1p c1n x1p x1n o1p o1n
+ b3p b3n e3p e3n o2p o2n outp outn gnd

* input
cwinp    inp   gnd   4f                 $ pad side of Cin, 40 um to the port
cwinn    inn   gnd   4f

* stage 1
cwb1p    b1p   gnd   5f                 $ Cin, Q1 base and the Lin port
cwb1n    b1n   gnd   5f
cwe1p    e1p   gnd   3f                 $ emitter bar to its port
cwe1n    e1n   gnd   3f
cwc1p    c1p   gnd   3f                 $ Q1 collector to the Lx port
cwc1n    c1n   gnd   3f
cwx1p    x1p   gnd   3f                 $ Lx port to the Q2 emitter
cwx1n    x1n   gnd   3f
cwo1p    o1p   gnd   6f                 $ Q2 collector, Cm and the Ld1 port
cwo1n    o1n   gnd   6f

* stage 2
cwb3p    b3p   gnd   5f                 $ Cm, Q3 base and the Lm port
cwb3n    b3n   gnd   5f
cwe3p    e3p   gnd   3f                 $ emitter bar to its port
cwe3n    e3n   gnd   3f
cwo2p    o2p   gnd   6f                 $ Q4 collector, Cout and the Ld2 port
cwo2n    o2n   gnd   6f

* output
cwoutp   outp  gnd   4f                 $ Cout to the output port
cwoutn   outn  gnd   4f

.ends snola_wires
