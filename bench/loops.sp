SNOLA loops bench
* ======================================================================
* loops.sp   Phase margin of every bias feedback loop
* ======================================================================

.include ../netlist/snola.spice

* ----------------------------------------------------------------------
* Supply with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     {vdd}
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* ----------------------------------------------------------------------
* 100 ohm differential source and load, no tone
* ----------------------------------------------------------------------
rsp    inp   0     50
rsn    inn   0     50
rlp    outp  0     50
rln    outn  0     50

* ----------------------------------------------------------------------
* snola rebuilt from its blocks, with a probe in each loop
* ----------------------------------------------------------------------
* The product ties snola_ref_cell to snola_ref_drive at vreg, and
* snola_cbias_sense, snola_cbias_sink and snola_cbias_follower at vb2, tb,
* md and g. Here the same blocks are instantiated with a probe in vreg,
* vb2 and g and nothing else between them, and they drive the real core.
* The coils are tied directly. They add under 3 ohm and under 1 ohm of
* reactance below 1 GHz, where every loop crosses over, so the bias sees
* the same load. The emitter ties are 0 V sources that read the stage
* currents.
xcore  inp inn bb1 bb1 e1p e1n c1p c1n c1p c1n v1 v1
+      bb3 bb3 e3p e3n v2 v2 outp outn cb1 cb2
+      bb1 bb3 iref1 iref3 vb2 v1 v2 vcc 0 snola_core
xdecap vcc   cb1   cb2   bb1   bb3   0     snola_decap
ve1p   e1p   0     0
ve1n   e1n   0     0
ve3p   e3p   0     0
ve3n   e3n   0     0

* reference, broken at vreg
xcell  vcc   0     vregy ng    snola_ref_cell
xdrive vcc   0     ng    vregx iref1 iref3 snola_ref_drive
vpr    vregy vregx dc 0 ac 0
ipr    0     vregx dc 0 ac 0

* common-base bias, broken at vb2 and at g
xsense vcc   0     vb2y  tb    md    snola_cbias_sense
xsink  vcc   0     vb2   tb    md    gy    snola_cbias_sink
xfollow vb2  0     md    gx    snola_cbias_follower
vpb    vb2y  vb2   dc 0 ac 0
ipb    0     vb2   dc 0 ac 0
vpg    gy    gx    dc 0 ac 0
ipg    0     gx    dc 0 ac 0

* ----------------------------------------------------------------------
* Tian's method, two runs a loop
* ----------------------------------------------------------------------
* Each probe is a series source, AC 1 in the first run, and a shunt
* current into its driven side, AC 1 in the second run. With vx the
* driven-side voltage of the first run and i the series current of the
* second, Tv = -vx/(vx + 1), Ti = (1 - i)/i and the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2). The phase margin is read at the first
* downward 0 dB crossing, and a loop that never reaches 0 dB counts as
* 180 degrees.
.control
set num_threads=1
op
let istage1 = 1e3*(ve1p#branch + ve1n#branch)
let istage2 = 1e3*(ve3p#branch + ve3n#branch)
echo "istage1_ma = $&istage1"
echo "istage2_ma = $&istage2"

foreach probe pr pb pg
  alter v$probe acmag=1
  ac dec 40 1k 100G
  alter v$probe acmag=0
  alter i$probe acmag=1
  ac dec 40 1k 100G
  alter i$probe acmag=0
end

let tvr = -ac1.v(vregx)/(ac1.v(vregx) + 1)
let tir = (1 + ac2.vpr#branch)/(-ac2.vpr#branch)
let tref = (tvr*tir - 1)/(tvr + tir + 2)
let tvb = -ac3.v(vb2)/(ac3.v(vb2) + 1)
let tib = (1 + ac4.vpb#branch)/(-ac4.vpb#branch)
let tvb2 = (tvb*tib - 1)/(tvb + tib + 2)
let tvg = -ac5.v(gx)/(ac5.v(gx) + 1)
let tig = (1 + ac6.vpg#branch)/(-ac6.vpg#branch)
let tmirror = (tvg*tig - 1)/(tvg + tig + 2)

let pmmin = 180
foreach loop ref vb2 mirror
  let mag = db(t$loop)
  let ph = 180/pi*cph(t$loop)
  let npts = length(mag)
  let pm = 180
  let fc = 0
  let k = 0
  let found = 0
  while k lt npts - 1
    if found eq 0
      if mag[k] ge 0
        if mag[k+1] lt 0
          let w = mag[k]/(mag[k] - mag[k+1])
          let pm = 180 + ph[k] + w*(ph[k+1] - ph[k])
          let fc = 1e-6*real(frequency[k] + w*(frequency[k+1] - frequency[k]))
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let dcgain = mag[0]
  echo "pm_{$loop}_deg = $&pm"
  echo "fc_{$loop}_mhz = $&fc"
  echo "gain_{$loop}_db = $&dcgain"
  if pm lt pmmin
    let pmmin = pm
  end
end
echo "pm_min_deg = $&pmmin"
.endc
.end
