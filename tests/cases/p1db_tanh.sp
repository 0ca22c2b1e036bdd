p1db_tanh tanh compressor with a known 1 dB point
* ======================================================================
* p1db_tanh.sp   Tanh compressor with steady stage currents
* ======================================================================

* Small-signal voltage gain 5 from the source EMF, so 20 dB of available
* power gain, and a 0.4 V output swing limit
.param amp=0.01 gain=5 swing=0.4

vemf  emf   0     sin(0 {amp} 140e9)
bout  vo    0     v = {swing}*tanh({gain}*v(emf)/{swing})
vis1  is1   0     dc 5e-3
vis2  is2   0     dc 6e-3

.include p1db_sweep.inc

.end
