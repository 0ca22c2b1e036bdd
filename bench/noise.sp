SNOLA noise bench
* ======================================================================
* noise.sp   Output noise, its contributors and gain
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
* Source and load resistors are noiseless, so the noise factor refers to
* 290 K at every corner temperature. The 1 Mohm resistors only keep the
* source and the AC-coupled outputs from floating.
vin    sp    sn    dc 0 ac 1
rsp    sp    inp   50    noisy=0
rsn    sn    inn   50    noisy=0
rfix   sn    0     1meg  noisy=0

xdut   inp inn outp outn vcc 0 snola

rload  outp  outn  100   noisy=0
rfixp  outp  0     1meg  noisy=0
rfixn  outn  0     1meg  noisy=0

.control
set num_threads=1
set sqrnoise

* bias point
op
let istage1 = 1e3*(i(l.xdut.xse1p.l1) + i(l.xdut.xse1n.l1))
let istage2 = 1e3*(i(l.xdut.xse3p.l1) + i(l.xdut.xse3n.l1))
echo "istage1_ma = $&istage1"
echo "istage2_ma = $&istage2"

* output noise in V^2/Hz
noise v(outp,outn) vin lin 101 100e9 200e9
setplot noise1
write noise.raw onoise_spectrum

* every device at the carrier, one point a summary
* The second analysis names its plots noise3 and noise4, so the contributions
* are taken from noise3.
noise v(outp,outn) vin lin 1 140e9 140e9 1
setplot noise3
write noise140.raw all

* gain from the source EMF
ac lin 101 100e9 200e9
let vout = v(outp) - v(outn)
write ac.raw vout
.endc
.end
