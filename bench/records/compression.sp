SNOLA record, single-tone compression of the fitted model
* ======================================================================
* compression.sp   Model gain against input power at 140 GHz
* ======================================================================

.include lna.spice

.param vemf = 1e-3

* ----------------------------------------------------------------------
* 100 ohm differential source, tone ramped in over 100 ps
* ----------------------------------------------------------------------
bsp    sp0   0     v = {vemf/2}*sin(2*pi*140e9*time)*min(1, time/100p)
bsn    sn0   0     v = {-vemf/2}*sin(2*pi*140e9*time)*min(1, time/100p)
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
* The span of the two-tone sweep in 1 dB steps, 51 runs of 1 ns each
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
while $kidx lt 51
  let pin = $first + $kidx
  let vk = sqrt(800*1e-3*10^(pin/10))
  alterparam vemf = $&vk
  reset
  tran 0.05p 1n 0 0.05p
  let vout = v(outp) - v(outn)
  write compression_{$kidx}.raw vout
  echo "pin_dbm_$kidx = $&pin"
  destroy all
  let knext = $kidx + 1
  set kidx = "$&knext"
end
.endc
.end
