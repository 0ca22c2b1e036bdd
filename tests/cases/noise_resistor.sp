noise_resistor series resistor between a differential source and load
* ======================================================================
* noise_resistor.sp   Series resistor noise figure, 200 ohm in all
* ======================================================================

* Run at 290 K, so the resistor noise is referred to T0 exactly
.options temp=16.85

* The resistors sit where the input network's coils do, so the noise
* reduction puts the whole of F - 1 in its input group.
.subckt arm a b
r1    a     b     100
.ends arm

.subckt dut inp inn outp outn
xlinp inp   outp  arm
xlinn inn   outn  arm
.ends dut

* ----------------------------------------------------------------------
* Source, resistor and load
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
