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
* Run 0 at -40 dBm gives the small-signal reference in 4 ns, the
* reduction's 3 ns drift window and one more. The compressed runs walk the
* 4 dB grid from -34 to -2 dBm, starting nearest 2 dBm less the reference
* gain: up until one run is compressed by over 1.05 dB, then down from the
* lowest until one is under 0.95 dB. The trapezoidal DFT that steers the
* walk reads within 0.02 dB of the reduction's fit, so the 1 dB point lies
* between neighbouring runs however the fit reads a run near 1 dB. Only
* the reduction gives the figures.
*
* Each compressed run lasts 9 ns, five times the 1.7 ns bias time constant
* at bb1 and bb3 measured on the first build. The base rppd of the mirrors
* adds a slower tail, which reads ip1db about 0.1 dB low at fast_cold
* against 40 ns runs. The 0.4 ps step reads every gain 0.07 dB under a
* 0.2 ps step. The comparison with the full sweep is in doc/failures.rst.
*
* The gain is the available power gain, 2 |vout| / |emf|, with equal
* 100 ohm source and load.
.csparam fin = {fin}
.control
set num_threads=1
save v(outp) v(outn) l.xdut.xse1p.l1#branch l.xdut.xse1n.l1#branch
+ l.xdut.xse3p.l1#branch l.xdut.xse3n.l1#branch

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
  let istage1 = l.xdut.xse1p.l1#branch + l.xdut.xse1n.l1#branch
  let istage2 = l.xdut.xse3p.l1#branch + l.xdut.xse3n.l1#branch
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
