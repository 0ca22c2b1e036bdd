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
* Run 0 at -40 dBm is the small-signal reference gain and lasts 4 ns, the
* drift window of the reduction and one more nanosecond. The compressed
* runs then walk a 4 dB grid from -34 to -2 dBm, starting at the grid
* point nearest to 2 dBm less the reference gain. The walk goes up until one
* run is compressed by more than 1.05 dB, then down from its lowest point
* until one is compressed by less than 0.95 dB, so the 1 dB point always
* lies between two neighbouring runs, whichever way the reduction's fit
* reads a run near 1 dB. Each lasts
* 9 ns, five times the bias time constant of 1.7 ns at bb1 and bb3, so
* that the bias has moved to its compressed value before the last 20
* cycles. The base rppd of the mirrors adds a slower tail: at fast_cold a
* 40 ns run reads the -18 dBm gain 0.022 dB above a 9 ns run, which puts
* ip1db about 0.1 dB low, on the safe side.
* Against 12 ns runs over the whole grid the bracket moves ip1db by
* 0.03 dB at fast_cold. The 0.4 ps step reads the -40 dBm gain 0.07 dB
* below a 0.2 ps step, and the same offset stands in every run. The
* compression that steers the walk is a trapezoidal DFT over the last 20
* cycles, which reads within 0.02 dB of the reduction's spline fit, hence
* the 0.05 dB margins. Only the reduction gives the figures. The gain is
* the available power gain, 2 |vout| / |emf| with equal 100 ohm source and
* load.
.csparam fin = {fin}
.control
set num_threads=1
save v(outp) v(outn) l.xdut.xle1p.l1#branch l.xdut.xle1n.l1#branch
+ l.xdut.xle2p.l1#branch l.xdut.xle2n.l1#branch

set kidx = 0
set pk = -40
set tstop = 4n
set lowest = -34
set highest = -2
set below = 0
set above = 0

while $kidx lt 8
  let vk = sqrt(800*1e-3*10^($pk/10))
  alterparam vemf = $&vk
  set emf = "$&vk"
  reset
  tran 0.4p $tstop 0 0.4p
  let vout = v(outp) - v(outn)
  let istage1 = l.xdut.xle1p.l1#branch + l.xdut.xle1n.l1#branch
  let istage2 = l.xdut.xle2p.l1#branch + l.xdut.xle2n.l1#branch
  write p1db_{$kidx}.raw vout istage1 istage2
  echo "pin_dbm_$kidx = $pk"
  if $kidx eq 0
    let last = length(istage1) - 1
    let i1 = 1e3*istage1[last]
    let i2 = 1e3*istage2[last]
    echo "istage1_ma = $&i1"
    echo "istage2_ma = $&i2"
  end

  * carrier gain over the last 20 cycles, trapezoidal
  let npts = length(time)
  let tend = time[npts-1]
  let tbegin = tend - 20/fin
  let phase = 2*pi*fin*time
  let cosine = vout*cos(phase)
  let sine = vout*sin(phase)
  let dt = time[1,npts-1] - time[0,npts-2]
  let inside = time[1,npts-1] gt tbegin
  let inphase = mean(inside*dt*(cosine[1,npts-1] + cosine[0,npts-2]))*(npts-1)/2
  let quadrature = mean(inside*dt*(sine[1,npts-1] + sine[0,npts-2]))*(npts-1)/2
  let peak = 2*sqrt(inphase^2 + quadrature^2)/(tend - tbegin)
  let gaindb = 20*log10(2*peak/$emf)
  set gain = "$&gaindb"
  destroy all

  * next grid point
  if $kidx eq 0
    set reference = $gain
    let next = -2 - 4*floor(($gain - 4)/4 + 0.5)
    if next lt $lowest
      let next = $lowest
    end
    if next gt $highest
      let next = $highest
    end
    set bottom = "$&next"
    set top = "$&next"
  else
    let compression = $reference - $gain
    echo "compression_db_$kidx = $&compression"
    if compression lt 0.95
      set below = $pk
    end
    if compression gt 1.05
      set above = $pk
    end
    if ($below lt 0) and ($above lt 0)
      break
    end
    if $above eq 0
      let next = $top + 4
      set top = "$&next"
    else
      let next = $bottom - 4
      set bottom = "$&next"
    end
    if (next lt $lowest) or (next gt $highest)
      break
    end
  end
  set pk = "$&next"
  set tstop = 9n
  let knext = $kidx + 1
  set kidx = "$&knext"
end
.endc
.end
