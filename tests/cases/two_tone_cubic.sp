Two tones through a known cubic
* ======================================================================
* two_tone_cubic.sp   y = a1 x - a3 x^3, tones at 140 and 141 GHz
* ======================================================================

* a1 = 4 and a3 = 2 put the output IP3 at 23.29 dBm into 100 ohm.
* Tones of 0.1 V peak keep the third-order products 48 dB down.
.param a1 = 4
.param a3 = 2
.param vtone = 0.1

bx     x     0     v = {vtone}*(sin(2*pi*140e9*time) + sin(2*pi*141e9*time))
by     y     0     v = {a1}*v(x) - {a3}*v(x)*v(x)*v(x)
rx     x     0     1k
ry     y     0     1k

.options reltol=1e-6
.control
set num_threads=1
tran 0.1p 2.5n 0 0.1p
let vout = v(y)
write lna_tran.raw vout
.endc
.end
