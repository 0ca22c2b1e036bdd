SNOLA model bench, amplifier S-parameters
* ======================================================================
* amp_sp.sp   Four-port S-parameters of the amplifier, 100 to 200 GHz
* ======================================================================

* amp.spice, written by bench/model.sh, brings the corner's models and
* the extracted core with the bias blocks, then the top level.
.include amp.spice

vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

v1     inp   0     dc 0 ac 1 portnum 1 z0 50
v2     inn   0     dc 0 ac 1 portnum 2 z0 50
v3     outp  0     dc 0 ac 1 portnum 3 z0 50
v4     outn  0     dc 0 ac 1 portnum 4 z0 50

xdut   inp inn outp outn vcc 0 snola

.control
set num_threads=1
op
let istage1 = 1e3*(i(l.xdut.xse1p.l1) + i(l.xdut.xse1n.l1))
let istage2 = 1e3*(i(l.xdut.xse3p.l1) + i(l.xdut.xse3n.l1))
echo "istage1_ma = $&istage1"
echo "istage2_ma = $&istage2"
* 1 GHz grid, so 125, 140 and 155 GHz are points
sp lin 101 100e9 200e9 0
write amp_sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4
+ s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
