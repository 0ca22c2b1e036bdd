SNOLA func bench
* ======================================================================
* func.sp   Whole amplifier with a small tone at 140 GHz
* ======================================================================

.include ../netlist/snola.spice

.csparam pin_dbm = -40
.param pin_dbm = -40
.param fin     = 140e9
.param vemf    = {sqrt(800*1e-3*10**(pin_dbm/10))}

* ----------------------------------------------------------------------
* Supply with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* ----------------------------------------------------------------------
* 100 ohm differential source, tone ramped in over 50 ps
* ----------------------------------------------------------------------
bsp    sp    0     v = {vemf/2}*sin(2*pi*{fin}*time)*min(1, time/50p)
bsn    sn    0     v = {-vemf/2}*sin(2*pi*{fin}*time)*min(1, time/50p)
rsp    sp    inp   50
rsn    sn    inn   50

xdut   inp inn outp outn vcc 0 snola

* 100 ohm differential load, 25 ohm common mode
rlp    outp  0     50
rln    outn  0     50

.control
set num_threads=1
save v(outp) v(outn) l.xdut.xse1p.l1#branch l.xdut.xse1n.l1#branch
+ l.xdut.xse3p.l1#branch l.xdut.xse3n.l1#branch
tran 0.2p 1.5n 0 0.2p
let vout = v(outp) - v(outn)
let istage1 = l.xdut.xse1p.l1#branch + l.xdut.xse1n.l1#branch
let istage2 = l.xdut.xse3p.l1#branch + l.xdut.xse3n.l1#branch
write func.raw vout istage1 istage2
let i1 = 1e3*mean(istage1)
let i2 = 1e3*mean(istage2)
echo "source_dbm = $&pin_dbm"
echo "istage1_ma = $&i1"
echo "istage2_ma = $&i2"
.endc
.end
