SNOLA model bench, model noise
* ======================================================================
* lna_noise.sp   Output noise and gain of the fitted model
* ======================================================================

.include lna.spice

* Terminations as in amp_noise.sp
vin    sp    sn    dc 0 ac 1
rsp    sp    inp   50    noisy=0
rsn    sn    inn   50    noisy=0
rfix   sn    0     1meg  noisy=0

nlna   inp inn outp outn snola_fit

rload  outp  outn  100   noisy=0
rfixp  outp  0     1meg  noisy=0
rfixn  outn  0     1meg  noisy=0

.control
pre_osdi snola_lna.osdi
set num_threads=1
set sqrnoise
noise v(outp,outn) vin lin 101 100e9 200e9
setplot noise1
write lna_noise.raw onoise_spectrum
ac lin 101 100e9 200e9
let vout = v(outp) - v(outn)
write lna_ac.raw vout
.endc
.end
