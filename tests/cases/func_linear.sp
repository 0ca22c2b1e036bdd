func_linear linear amplifier with offset and second harmonic
* ======================================================================
* func_linear.sp   Voltage gain of 5 at -40 dBm, 20 dB exactly
* ======================================================================

* The DC offset and the 280 GHz term must drop out of the carrier fit
.param amp={sqrt(8*100*1e-3*10^(-40/10))}

vemf  emf   0     sin(0 {amp} 140e9)
bout  vo    0     v = 5*v(emf) + 0.5 + 0.02*sin(2*pi*280e9*time)

.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
echo source_dbm = -40
tran 0.2p 0.3n 0 0.2p
let vout = v(vo)
write func.raw vout
.endc

.end
