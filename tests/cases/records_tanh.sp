records_tanh tanh compressor swept in power
* ======================================================================
* records_tanh.sp   Tanh compressor against input power
* ======================================================================

* Voltage gain 5 from the EMF, 20 dB of available power gain, and a
* 0.4 V output swing limit
.param gain = 5
.param swing = 0.4
.param vemf = 0.01

bemf   emf   0     v = {vemf}*sin(2*pi*140e9*time)
bout   vo    0     v = {swing}*tanh({gain}*v(emf)/{swing})
remf   emf   0     1k
rout   vo    0     1k

.control
set num_threads=1
set kidx = 0
foreach pin -50 -45 -40 -35 -30 -28 -26 -24 -22 -20 -18
  let vk = sqrt(800*1e-3*10^($pin/10))
  alterparam vemf = $&vk
  reset
  tran 0.2p 0.5n 0 0.2p
  let vout = v(vo)
  write compression_{$kidx}.raw vout
  echo "pin_dbm_$kidx = $pin"
  destroy all
  let knext = $kidx + 1
  set kidx = "$&knext"
end
.endc
.end
