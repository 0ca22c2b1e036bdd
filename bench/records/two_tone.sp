SNOLA record, two-tone sweep of the fitted model
* ======================================================================
* two_tone.sp   Model tones and IM3 against input power
* ======================================================================

.include lna.spice

.param vtone = 1e-3

* ----------------------------------------------------------------------
* 100 ohm differential source, both tones ramped in over 100 ps
* ----------------------------------------------------------------------
* The AC sources give the gain that places the sweep and are shorts in
* the transient.
bsp    sp0   0     v = {vtone/2}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))*min(1, time/100p)
bsn    sn0   0     v = {-vtone/2}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))*min(1, time/100p)
vacp   sp    sp0   dc 0 ac 0.5
vacn   sn    sn0   dc 0 ac 0.5 180
rsp    sp    inp   50
rsn    sn    inn   50

nlna   inp inn outp outn snola_fit

rlp    outp  0     50
rln    outn  0     50

* ----------------------------------------------------------------------
* Power sweep
* ----------------------------------------------------------------------
* 26 runs in 2 dB steps span 40 dB under to 10 dB over the input power
* that an output compression point of 0 dBm gives at the model's gain.
* The corners' output compression points lie within 3 dB of 0 dBm, so
* every sweep ends at least 5 dB over compression. Each run is 2.5 ns: the ramp, 0.4 ns to settle and the 2 ns
* record of two beat periods that meas/model.py reads.
*
* trtol=1e4 holds the step at 0.05 ps. A step chosen by truncation error
* follows the 1 GHz beat, which puts sidebands of the integration error
* on the IM3 frequencies, a floor about 65 dB under the tones.
.options reltol=1e-7 abstol=1e-16 vntol=1e-10 trtol=1e4
.control
pre_osdi snola_lna.osdi
set num_threads=1

ac lin 1 140e9 140e9
let gain = db(2*(v(outp) - v(outn)))
let first = floor(1 - gain - 40)
echo "gain_db = $&gain"
set first = "$&first"
destroy all

set kidx = 0
while $kidx lt 26
  let pin = $first + 2*$kidx
  let vk = sqrt(800*1e-3*10^(pin/10))
  alterparam vtone = $&vk
  reset
  tran 0.05p 2.5n 0 0.05p
  let vout = v(outp) - v(outn)
  write two_tone_{$kidx}.raw vout
  echo "pin_dbm_$kidx = $&pin"
  destroy all
  let knext = $kidx + 1
  set kidx = "$&knext"
end
.endc
.end
