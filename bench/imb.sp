SNOLA imb bench
* ======================================================================
* imb.sp   Output imbalance and gain at 140 GHz
* ======================================================================

.include ../netlist/snola.spice

* ----------------------------------------------------------------------
* Supply with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* ----------------------------------------------------------------------
* 100 ohm differential source and load
* ----------------------------------------------------------------------
* The two halves of the source make an EMF of 1 V between sp and sn.
vsp    sp    0     dc 0 ac 0.5
vsn    sn    0     dc 0 ac 0.5 180
rsp    sp    inp   50
rsn    sn    inn   50

xdut   inp inn outp outn vcc 0 snola

rlp    outp  0     50
rln    outn  0     50

.control
set num_threads=1
op
let i1 = 1e3*(l.xdut.xse1p.l1#branch + l.xdut.xse1n.l1#branch)
let i2 = 1e3*(l.xdut.xse3p.l1#branch + l.xdut.xse3n.l1#branch)
echo "istage1_ma = $&i1"
echo "istage2_ma = $&i2"
ac lin 1 140e9 140e9
let imb = db(v(outp)) - db(v(outn))
let s21 = db(2*(v(outp) - v(outn)))
echo "imbalance_db = $&imb"
echo "s21_140_db = $&s21"
.endc
.end
