p1db_flat linear amplifier that never compresses
* ======================================================================
* p1db_flat.sp   Linear gain of 5, no compression
* ======================================================================

.param amp=0.01 gain=5

vemf  emf   0     sin(0 {amp} 140e9)
bout  vo    0     v = {gain}*v(emf)
vis1  is1   0     dc 5e-3
vis2  is2   0     dc 6e-3

.include p1db_sweep.inc

.end
