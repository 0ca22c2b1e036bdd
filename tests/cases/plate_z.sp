plate_z one decoupling plate, RF model against ideal
* ======================================================================
* plate_z.sp   Plate impedance at 140 GHz, cap_rfcmim and cap_cmim
* ======================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* ----------------------------------------------------------------------
* Plain 38.24 um plate with a 2 um feed, and a 12 um array plate
* ----------------------------------------------------------------------
iplain   0     plain   dc 0 ac 1
xplain   plain 0       0     cap_rfcmim w=38.24u l=38.24u wfeed=2u
iideal   0     ideal   dc 0 ac 1
xideal   ideal 0       cap_cmim w=38.24u l=38.24u
iarray   0     array   dc 0 ac 1
xarray   array 0       0     cap_rfcmim w=12u l=12u wfeed=10.8u
ismall   0     small   dc 0 ac 1
xsmall   small 0       cap_cmim w=12u l=12u

.control
set num_threads=1
ac lin 3 130e9 150e9
let z_plain = v(plain)
let z_ideal = v(ideal)
let z_array = v(array)
let z_small = v(small)
write plate.raw z_plain z_ideal z_array z_small
.endc

.end
