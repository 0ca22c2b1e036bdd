p1db_drift compressor whose second stage is still settling
* ======================================================================
* p1db_drift.sp   Stage 2 settling with a 10 ns time constant
* ======================================================================

* Over the last 3 ns of a 3.5 ns run the current moves by about 2.4 %
.param amp=0.01 gain=5 swing=0.4

vemf  emf   0     sin(0 {amp} 140e9)
bout  vo    0     v = {swing}*tanh({gain}*v(emf)/{swing})
vis1  is1   0     dc 5e-3
bis2  is2   0     v = 6e-3*(1 - 0.1*exp(-time/10e-9))

.include p1db_sweep.inc

.end
