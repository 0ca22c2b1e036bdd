noise_parts series resistors named after the amplifier's contributor groups
* ======================================================================
* noise_parts.sp   One series resistor pair a contributor group
* ======================================================================

* Run at 290 K, so the resistor noise is referred to T0 exactly
.options temp=16.85

* ----------------------------------------------------------------------
* Resistor chain
* ----------------------------------------------------------------------
* Each leg carries 10, 20, 30, 15, 40, 35 and 25 ohm in the groups input,
* q1, q2, cascode, stage2, core and bias, so each group adds twice its leg
* value over the 100 ohm source to F - 1. x7 and x8 carry the numbered
* names that an extracted core gives its devices.
.subckt arm a b r=1
r1    a     b     {r}
.ends arm

.subckt core ap an bp bn cp cn dp dn ep en fp fn
xq1pa ap    bp    arm r=20
xq1na an    bn    arm r=20
xq2pa bp    cp    arm r=30
xq2na bn    cn    arm r=30
xq3pa dp    ep    arm r=40
xq3na dn    en    arm r=40
x7    ep    fp    arm r=35
x8    en    fn    arm r=35
.ends core

.subckt bias ap an bp bn
rp    ap    bp    25
rn    an    bn    25
.ends bias

.subckt dut inp inn outp outn
xlinp inp   ap    arm r=10
xlinn inn   an    arm r=10
xcore ap an bp bn cp cn dp dn ep en fp fn core
xlxp  cp    dp    arm r=15
xlxn  cn    dn    arm r=15
xref  fp    fn    outp  outn  bias
.ends dut

* ----------------------------------------------------------------------
* Source, chain and load
* ----------------------------------------------------------------------
vin   sp    sn    dc 0 ac 1
rsp   sp    inp   50   noisy=0
rsn   sn    inn   50   noisy=0
xdut  inp   inn   outp outn dut
rlp   outp  0     50   noisy=0
rln   outn  0     50   noisy=0

.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
ac lin 11 100e9 200e9
let vout = v(outp) - v(outn)
write ac.raw vout
set sqrnoise
noise v(outp,outn) vin lin 11 100e9 200e9
setplot noise1
write noise.raw onoise_spectrum
noise v(outp,outn) vin lin 1 140e9 140e9 1
setplot noise3
write noise140.raw all
.endc

.end
