SNOLA startup bench
* ======================================================================
* startup.sp   Bias settling after a supply ramp
* ======================================================================

.include ../netlist/snola.spice

.param   tramp = 1e-7
.csparam tramp = {tramp}
.csparam vdd   = {vdd}

* ----------------------------------------------------------------------
* Supply ramp with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     pwl(0 0 {tramp} {vdd})
lbond  vsup  vbnd  1n
rbond  vbnd  vcc   0.5

* ----------------------------------------------------------------------
* 100 ohm differential source and load, no tone
* ----------------------------------------------------------------------
rsp    inp   0     50
rsn    inn   0     50

xdut   inp inn outp outn vcc 0 snola

rlp    outp  0     50
rln    outn  0     50

* ----------------------------------------------------------------------
* Absolute temperature for the PTAT stage-1 band
* ----------------------------------------------------------------------
btk    tk    0     v = temper + 273.15
rtk    tk    0     1k

* ----------------------------------------------------------------------
* Ramp, then 3 us against fixed bands
* ----------------------------------------------------------------------
* Every signal gets a fixed band, never one taken from its own final
* value, so a dead or latched bias stays out of band. The settle time is
* the last sample out of band after the ramp, found without a measure, so
* a bias that never settles gives the whole 3 us window instead of a
* failed run.
*
* Band                         Limits
* vreg                         1.05 to 1.30 V
* vb2 - vcc/2                  0.70 to 1.00 V
* x1p, x1n, m2p, m2n - vcc/2   within 50 mV
* stage 1, each side           0.6 to 1.3 of 2.5 mA x T / 300.15 K
* stage 2, each side           0.6 to 1.3 of 3.0 mA
* Gear integration and a 2 ns largest step avoid time-step stalls of the
* self-heating HBTs near zero current, which the dead reference reaches.
.options method=gear
.control
set num_threads=1
save v(vcc) v(tk) v(xdut.xref.vreg) v(xdut.vb2) v(xdut.x1p) v(xdut.x1n)
+ v(xdut.xcore.m2p) v(xdut.xcore.m2n)
+ v(xdut.c1p) v(xdut.c1n) v(xdut.e1p) v(xdut.e1n) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.e3p) v(xdut.e3n) v(xdut.o2p) v(xdut.o2n)
+ l.xdut.xse1p.l1#branch l.xdut.xse1n.l1#branch
+ l.xdut.xse3p.l1#branch l.xdut.xse3n.l1#branch
let tstop = tramp + 3e-6
tran 2n $&tstop 0 2n

let half = v(vcc)/2
let i1p = l.xdut.xse1p.l1#branch
let i1n = l.xdut.xse1n.l1#branch
let i2p = l.xdut.xse3p.l1#branch
let i2n = l.xdut.xse3n.l1#branch
let nom1 = 2.5e-3*v(tk)[0]/300.15
let nom2 = 3.0e-3

let good = (v(xdut.xref.vreg) ge 1.05) and (v(xdut.xref.vreg) le 1.30)
let good = good and (v(xdut.vb2) - half ge 0.70) and (v(xdut.vb2) - half le 1.00)
let good = good and (abs(v(xdut.x1p) - half) le 0.05) and (abs(v(xdut.x1n) - half) le 0.05)
let good = good and (abs(v(xdut.xcore.m2p) - half) le 0.05)
let good = good and (abs(v(xdut.xcore.m2n) - half) le 0.05)
let good = good and (i1p ge 0.6*nom1) and (i1p le 1.3*nom1)
let good = good and (i1n ge 0.6*nom1) and (i1n le 1.3*nom1)
let good = good and (i2p ge 0.6*nom2) and (i2p le 1.3*nom2)
let good = good and (i2n ge 0.6*nom2) and (i2n le 1.3*nom2)

let late = (time ge tramp) and not(good)
let settle = 1e6*(vecmax(time*late) - tramp)
if settle lt 0
  let settle = 0
end

* largest VCE of Q1 to Q4 over the whole run
let vce = vecmax(v(xdut.c1p) - v(xdut.e1p))
let vce = max(vce, vecmax(v(xdut.c1n) - v(xdut.e1n)))
let vce = max(vce, vecmax(v(xdut.o1p) - v(xdut.x1p)))
let vce = max(vce, vecmax(v(xdut.o1n) - v(xdut.x1n)))
let vce = max(vce, vecmax(v(xdut.xcore.m2p) - v(xdut.e3p)))
let vce = max(vce, vecmax(v(xdut.xcore.m2n) - v(xdut.e3n)))
let vce = max(vce, vecmax(v(xdut.o2p) - v(xdut.xcore.m2p)))
let vce = max(vce, vecmax(v(xdut.o2n) - v(xdut.xcore.m2n)))

let last = length(time) - 1
let i1 = 1e3*(i1p[last] + i1n[last])
let i2 = 1e3*(i2p[last] + i2n[last])
let vreg = v(xdut.xref.vreg)[last]
let vb2 = v(xdut.vb2)[last]
echo "settle_us = $&settle"
echo "istage1_ma = $&i1"
echo "istage2_ma = $&i2"
echo "vreg_v = $&vreg"
echo "vb2_v = $&vb2"
echo "vce_ramp_max_v = $&vce"
.endc
.end
