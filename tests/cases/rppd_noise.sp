rppd_noise thermal noise of a kit rppd resistor
* ======================================================================
* rppd_noise.sp   rppd noise density against its own resistance
* ======================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

* Four squares of 1 um, about 1 kOhm with the heads
iin   0     a     dc 0 ac 1
xr    a     0     0     rppd w=1u l=4u b=0

* ----------------------------------------------------------------------
* Impedance and noise at 1 GHz
* ----------------------------------------------------------------------
* 1 GHz is well above the flicker corner and well below the pole of the
* resistor's own capacitance.
.control
set num_threads=1
ac lin 3 0.5e9 1.5e9
let zin = v(a)
write ac.raw zin
set sqrnoise
noise v(a) iin lin 3 0.5e9 1.5e9
setplot noise1
write noise.raw onoise_spectrum
.endc

.end
