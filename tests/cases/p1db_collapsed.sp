p1db_collapsed compressor whose second stage has collapsed
* ======================================================================
* p1db_collapsed.sp   Stage 2 at 1 mA behind a sound log
* ======================================================================

.param amp=0.01 gain=5 swing=0.4

vemf  emf   0     sin(0 {amp} 140e9)
bout  vo    0     v = {swing}*tanh({gain}*v(emf)/{swing})
vis1  is1   0     dc 5e-3
vis2  is2   0     dc 1e-3

.include p1db_sweep.inc

.end
