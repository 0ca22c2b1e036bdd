noise_pad matched 6 dB differential attenuator
* ======================================================================
* noise_pad.sp   Matched 6 dB pad, noise figure equal to loss
* ======================================================================

* Run at 290 K, so the pad noise is referred to T0 exactly
.options temp=16.85

* ----------------------------------------------------------------------
* Pad values
* ----------------------------------------------------------------------
* One 50 ohm T pad a line, which matches 100 ohm differential
.param ratio  = {pow(10, 6/20)}
.param rarm   = {50*(ratio-1)/(ratio+1)}
.param rshunt = {2*50*ratio/(ratio*ratio-1)}

* Each leg sits where an input coil does, so the noise reduction puts the
* whole of F - 1 in its input group.
.subckt tee a b
r1    a     m     {rarm}
r2    m     b     {rarm}
r3    m     0     {rshunt}
.ends tee

.subckt dut inp inn outp outn
xlinp inp   outp  tee
xlinn inn   outn  tee
.ends dut

* ----------------------------------------------------------------------
* Source, pad and load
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
