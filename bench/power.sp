SNOLA power bench
* ======================================================================
* power.sp   Idle supply power and bias branch currents
* ======================================================================

.include ../netlist/snola.spice

* ----------------------------------------------------------------------
* Supply ramp with bond model
* ----------------------------------------------------------------------
vsup   vsup  0     dc {vdd} pwl(0 0 100n {vdd})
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
* Ramp, settle and read the last 200 ns
* ----------------------------------------------------------------------
* Idle current comes from the transient and never from an operating
* point, which can leave the self-biased reference in its dead state.
* Branch currents of the schematic-only blocks are read from their
* devices, rppd body current being positive from pin 2 to pin 1.
.csparam vdd = {vdd}
* Gear integration and a 2 ns largest step avoid time-step stalls of the
* self-heating HBTs near zero current during the ramp.
.options method=gear
.control
set num_threads=1

* operating point at full supply, for the record only
op
let opi1 = 1e3*(l.xdut.xse1p.l1#branch + l.xdut.xse1n.l1#branch)
let opi2 = 1e3*(l.xdut.xse3p.l1#branch + l.xdut.xse3n.l1#branch)
let opvreg = v(xdut.xref.vreg)
echo "op_istage1_ma = $&opi1"
echo "op_istage2_ma = $&opi2"
echo "op_vreg_v = $&opvreg"

save vsup#branch v(vcc) v(xdut.vb2) v(xdut.iref1) v(xdut.iref3)
+ v(xdut.xcore.m2p) v(xdut.xcore.m2n)
+ v(xdut.xref.vreg) v(xdut.xcbias.xsink.s) v(xdut.x1p) v(xdut.x1n)
+ l.xdut.xse1p.l1#branch l.xdut.xse1n.l1#branch
+ l.xdut.xse3p.l1#branch l.xdut.xse3n.l1#branch
+ @n.xdut.xref.xcell.xra.nr1[ibody] @n.xdut.xref.xcell.xrb.nr1[ibody]
+ @q.xdut.xref.xcell.xqg2.qnpn13g2[ic] @q.xdut.xref.xdrive.xqf.qnpn13g2[ic]
+ @n.xdut.xref.xcell.xrt.nr1[ibody]
+ @n.xdut.xref.xcell.xrp1a.nr1[ibody] @n.xdut.xref.xcell.xrp2.nr1[ibody]
+ @n.xdut.xref.xcell.xrs.nr1[ibody] @n.xdut.xref.xdrive.xrcf.nr1[ibody]
+ @n.xdut.xref.xdrive.xrf1.nr1[ibody] @n.xdut.xref.xdrive.xrf3.nr1[ibody]
+ @n.xdut.xref.xdrive.xrc3.nr1[ibody]
+ @n.xdut.xcbias.xsink.xrpu.nr1[ibody] @n.xdut.xcbias.xsense.xrh1.nr1[ibody]
+ @q.xdut.xcbias.xsink.xqt.qnpn13g2[ic] @q.xdut.xcbias.xsink.xqt.qnpn13g2[ib]
+ @q.xdut.xcbias.xsink.xqb1.qnpn13g2[ib] @q.xdut.xcbias.xsink.xqb2.qnpn13g2[ib]
tran 1n 2u 0 2n

let last = length(time) - 1

* reference
let rf1 = @n.xdut.xref.xdrive.xrf1.nr1[ibody]
let rf3 = @n.xdut.xref.xdrive.xrf3.nr1[ibody]
let rc3 = @n.xdut.xref.xdrive.xrc3.nr1[ibody]
let rcf = @n.xdut.xref.xdrive.xrcf.nr1[ibody]
let rp1 = @n.xdut.xref.xcell.xrp1a.nr1[ibody]
let rp2 = @n.xdut.xref.xcell.xrp2.nr1[ibody]
let rs = @n.xdut.xref.xcell.xrs.nr1[ibody]
let ra = @n.xdut.xref.xcell.xra.nr1[ibody]
let rb = @n.xdut.xref.xcell.xrb.nr1[ibody]
let qg2 = @q.xdut.xref.xcell.xqg2.qnpn13g2[ic]
let rt = @n.xdut.xref.xcell.xrt.nr1[ibody]
let vreg = v(xdut.xref.vreg)[last]
let vm1 = v(xdut.iref1)[last]
let vm3 = v(xdut.iref3)[last]
let iref1 = -1e6*rf1[last]
let iref3 = -1e6*(rf3[last] + rc3[last])
let icell = -1e6*(ra[last] + rb[last])
let istart = -1e6*rs[last]
let itail = -1e6*rt[last]
let ishunt = 1e6*qg2[last]
let iref = -1e6*(rcf[last] + rp1[last] + rp2[last] + rs[last])

* common-base bias
let rpu = @n.xdut.xcbias.xsink.xrpu.nr1[ibody]
let rh1 = @n.xdut.xcbias.xsense.xrh1.nr1[ibody]
let qtc = @q.xdut.xcbias.xsink.xqt.qnpn13g2[ic]
let qtb = @q.xdut.xcbias.xsink.xqt.qnpn13g2[ib]
let qb1 = @q.xdut.xcbias.xsink.xqb1.qnpn13g2[ib]
let qb2 = @q.xdut.xcbias.xsink.xqb2.qnpn13g2[ib]
let vs = v(xdut.xcbias.xsink.s)
let vb2 = v(xdut.vb2)[last]
let ipullup = -1e6*rpu[last]
let isink = 1e6*qtc[last]
let icbias = -1e6*(rpu[last] + rh1[last])
let vcetop = vb2 - vs[last]
let vcebot = vs[last]
let ibtop = 1e6*qtb[last]
let ibbot = 1e6*(qb1[last] + qb2[last])
let x1 = 1e3*((v(xdut.x1p)[last] + v(xdut.x1n)[last])/2 - v(vcc)[last]/2)
let m2 = 1e3*((v(xdut.xcore.m2p)[last] + v(xdut.xcore.m2n)[last])/2 - v(vcc)[last]/2)
let ibias = 1e-3*(iref + icbias)

echo "bias_ma = $&ibias"
echo "vreg_v = $&vreg"
echo "vm1_v = $&vm1"
echo "vm3_v = $&vm3"
echo "iref1_ua = $&iref1"
echo "iref3_ua = $&iref3"
echo "ref_ua = $&iref"
echo "ref_cell_ua = $&icell"
echo "ref_shunt_ua = $&ishunt"
echo "startup_ua = $&istart"
echo "startup_tail_ua = $&itail"
echo "vb2_v = $&vb2"
echo "x1_offset_mv = $&x1"
echo "m2_offset_mv = $&m2"
echo "cbias_ua = $&icbias"
echo "pullup_ua = $&ipullup"
echo "sink_ua = $&isink"
echo "vce_sink_top_v = $&vcetop"
echo "vce_sink_bot_v = $&vcebot"
echo "ib_sink_top_ua = $&ibtop"
echo "ib_sink_bot_ua = $&ibbot"

* averages over the last 200 ns on a 1 ns grid
linearize vsup#branch l.xdut.xse1p.l1#branch l.xdut.xse1n.l1#branch
+ l.xdut.xse3p.l1#branch l.xdut.xse3n.l1#branch
let isupply = mean(vsup#branch[1800,2000])
let i1 = 1e3*mean(l.xdut.xse1p.l1#branch[1800,2000] + l.xdut.xse1n.l1#branch[1800,2000])
let i2 = 1e3*mean(l.xdut.xse3p.l1#branch[1800,2000] + l.xdut.xse3n.l1#branch[1800,2000])
let pdc = -1e3*vdd*isupply
echo "pdc_mw = $&pdc"
echo "istage1_ma = $&i1"
echo "istage2_ma = $&i2"
.endc
.end
