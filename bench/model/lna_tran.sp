SNOLA model bench, model two-tone run
* ======================================================================
* lna_tran.sp   Tones at 140 and 141 GHz through the fitted model
* ======================================================================

.include lna.spice
* drive.spice sets pin_tone_dbm, the available power of each tone
.include drive.spice
.param vtone = {sqrt(800*1e-3*10**(pin_tone_dbm/10))}

* 100 ohm differential source, both tones ramped in over 100 ps
bsp    sp    0     v = {vtone/2}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))*min(1, time/100p)
bsn    sn    0     v = {-vtone/2}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))*min(1, time/100p)
rsp    sp    inp   50
rsn    sn    inn   50

nlna   inp inn outp outn snola_fit

rlp    outp  0     50
rln    outn  0     50

* 2.5 ns: the ramp and 0.4 ns to settle, then the 2 ns record of two
* beat periods that meas/model.py reads.
* A step that follows the truncation error moves with the 1 GHz beat and
* puts a floor about 65 dB under the tones on 139 and 142 GHz, so trtol
* holds the step at 0.05 ps.
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 trtol=1e4
.control
pre_osdi snola_lna.osdi
set num_threads=1
tran 0.05p 2.5n 0 0.05p
let vout = v(outp) - v(outn)
write lna_tran.raw vout
.endc
.end
