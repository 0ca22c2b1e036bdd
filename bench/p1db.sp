SNOLA p1db bench
* ======================================================================
* p1db.sp   Input 1 dB compression at 140 GHz
* ======================================================================

.include ../netlist/snola.spice

.param fin  = 140e9
.param vemf = 0.01

* ----------------------------------------------------------------------
* Supply with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* ----------------------------------------------------------------------
* 100 ohm differential source, tone ramped in over 100 ps
* ----------------------------------------------------------------------
bsp    sp    0     v = {vemf/2}*sin(2*pi*{fin}*time)*min(1, time/100p)
bsn    sn    0     v = {-vemf/2}*sin(2*pi*{fin}*time)*min(1, time/100p)
rsp    sp    inp   50
rsn    sn    inn   50

xdut   inp inn outp outn vcc 0 snola

* 100 ohm differential load, 25 ohm common mode
rlp    outp  0     50
rln    outn  0     50

* ----------------------------------------------------------------------
* Power sweep
* ----------------------------------------------------------------------
* Run 0 at -40 dBm is the small-signal reference gain. Each run lasts
* 12 ns, seven times the slowest bias time constant of 1.7 ns, so that
* the bias has moved to its compressed value before the last 20 cycles.
* The 0.4 ps step reads the -40 dBm gain 0.07 dB below a 0.2 ps step,
* and the same offset stands in every run.
.control
set num_threads=1
save v(outp) v(outn) l.xdut.xle1p.l1#branch l.xdut.xle1n.l1#branch
+ l.xdut.xle2p.l1#branch l.xdut.xle2n.l1#branch
set kidx = 0
foreach pk -40 -30 -26 -22 -18 -14 -10 -6
  let vk = sqrt(800*1e-3*10^($pk/10))
  alterparam vemf = $&vk
  reset
  tran 0.4p 12n 0 0.4p
  let vout = v(outp) - v(outn)
  let istage1 = l.xdut.xle1p.l1#branch + l.xdut.xle1n.l1#branch
  let istage2 = l.xdut.xle2p.l1#branch + l.xdut.xle2n.l1#branch
  write p1db_{$kidx}.raw vout istage1 istage2
  echo "pin_dbm_$kidx = $pk"
  if $kidx = 0
    let last = length(istage1) - 1
    let i1 = 1e3*istage1[last]
    let i2 = 1e3*istage2[last]
    echo "istage1_ma = $&i1"
    echo "istage2_ma = $&i2"
  end
  let knext = $kidx + 1
  set kidx = "$&knext"
  destroy all
end
.endc
.end
