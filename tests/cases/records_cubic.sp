records_cubic two tones through a known cubic, swept in power
* ======================================================================
* records_cubic.sp   y = a1 x - a3 x^3 against tone power
* ======================================================================

* x is the incident wave of a matched 100 ohm source of the swept
* available power per tone, half its EMF. a1 = 4 and a3 = 2 put the
* output IP3 at 23.29 dBm into 100 ohm.
.param a1 = 4
.param a3 = 2
.param vtone = 0.01

bx     x     0     v = {vtone/2}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))
by     y     0     v = {a1}*v(x) - {a3}*v(x)*v(x)*v(x)
rx     x     0     1k
ry     y     0     1k

.options reltol=1e-7
.control
set num_threads=1
set kidx = 0
foreach pin -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4
  let vk = sqrt(800*1e-3*10^($pin/10))
  alterparam vtone = $&vk
  reset
  tran 0.1p 2.5n 0 0.1p
  let vout = v(y)
  write two_tone_{$kidx}.raw vout
  echo "pin_dbm_$kidx = $pin"
  destroy all
  let knext = $kidx + 1
  set kidx = "$&knext"
end
.endc
.end
