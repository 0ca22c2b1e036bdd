SNOLA model bench, amplifier noise and stage transfers
* ======================================================================
* amp_noise.sp   Output noise and the transfer of each stage
* ======================================================================

.include amp.spice

vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* Terminations as in noise.sp: noiseless 100 ohm source and load, so the
* noise factor refers to 290 K at every corner temperature.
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
op
noise v(outp,outn) vin lin 101 100e9 200e9
setplot noise1
write amp_noise.raw onoise_spectrum
* Gain from the source EMF to the stage-1 tank and to the output
ac lin 101 100e9 200e9
let vout = v(outp) - v(outn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
write amp_ac.raw vout vo1
.endc
.end
