* ======================================================================
* p1db_sweep.inc   Power sweep and raw files for the p1db decks
* ======================================================================

* The circuit that includes this file drives node emf from vemf, whose
* peak is {amp}, and gives vo, is1 and is2 (the stage currents in A as
* voltages). Each power writes p1db_K.raw and echoes pin_dbm_K.
.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
set run = 0
foreach pin -40 -30 -28 -26 -25 -24 -23 -22 -21 -20
  let peak = sqrt(8*100*1e-3*10^($pin/10))
  alterparam amp = $&peak
  reset
  tran 0.2p 3.5n 0 0.2p
  let vout = v(vo)
  let istage1 = v(is1)
  let istage2 = v(is2)
  echo pin_dbm_{$run} = $pin
  write p1db_{$run}.raw vout istage1 istage2
  let next = $run + 1
  set run = "$&next"
  destroy all
end
.endc
