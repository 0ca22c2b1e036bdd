SNOLA model bench, amplifier gain at two input powers
* ======================================================================
* amp_tran.sp   One tone at 140 GHz, two powers near compression
* ======================================================================

.include amp.spice
* drive.spice, written by the fit from the small-signal gain, sets
* pin_a_dbm and pin_b_dbm.
.include drive.spice
.csparam pin_a_dbm = {pin_a_dbm}
.csparam pin_b_dbm = {pin_b_dbm}

.param fin  = 140e9
.param vemf = 0.01

vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* 100 ohm differential source, tone ramped in over 100 ps
bsp    sp    0     v = {vemf/2}*sin(2*pi*{fin}*time)*min(1, time/100p)
bsn    sn    0     v = {-vemf/2}*sin(2*pi*{fin}*time)*min(1, time/100p)
rsp    sp    inp   50
rsn    sn    inn   50

xdut   inp inn outp outn vcc 0 snola

* 100 ohm differential load, 25 ohm common mode, as in p1db.sp
rlp    outp  0     50
rln    outn  0     50

* Each run is 1.5 ns, as func.sp: the tone is 1.4 ns on, and the fit
* reads its last 20 cycles. The bias has not settled to the large
* signal by then, so the compression is that of the first nanosecond.
.control
set num_threads=1
save v(inp) v(inn) v(xdut.o1p) v(xdut.o1n) v(outp) v(outn)
* run a
let vk = sqrt(800*1e-3*10^(pin_a_dbm/10))
alterparam vemf = $&vk
reset
tran 0.2p 1.5n 0 0.2p
let vin = v(inp) - v(inn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vout = v(outp) - v(outn)
write amp_tran_a.raw vin vo1 vout
echo "pin_a_dbm = $&pin_a_dbm"
* run b
let vk = sqrt(800*1e-3*10^(pin_b_dbm/10))
alterparam vemf = $&vk
reset
tran 0.2p 1.5n 0 0.2p
let vin = v(inp) - v(inn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vout = v(outp) - v(outn)
write amp_tran_b.raw vin vo1 vout
echo "pin_b_dbm = $&pin_b_dbm"
.endc
.end
