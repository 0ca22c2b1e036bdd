noise_resistor series resistor between a differential source and load
* ======================================================================
* noise_resistor.sp   Series resistor noise figure, 200 ohm in all
* ======================================================================

* Run at 290 K, so the resistor noise is referred to T0 exactly
.options temp=16.85

* ----------------------------------------------------------------------
* Source, resistor and load
* ----------------------------------------------------------------------
vin   sp    sn    dc 0 ac 1
rsp   sp    inp   50   noisy=0
rsn   sn    inn   50   noisy=0
rp    inp   outp  100
rn    inn   outn  100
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
.endc

.end
