SNOLA behavioural model between four 50 ohm ports
* ======================================================================
* snola_lna_example.sp   The tt model card in an S-parameter sweep
* ======================================================================

.include snola_lna_tt.spice

* ----------------------------------------------------------------------
* Ports, inputs first
* ----------------------------------------------------------------------
v1     inp   0     dc 0 ac 1 portnum 1 z0 50
v2     inn   0     dc 0 ac 1 portnum 2 z0 50
v3     outp  0     dc 0 ac 1 portnum 3 z0 50
v4     outn  0     dc 0 ac 1 portnum 4 z0 50

nlna   inp inn outp outn snola_lna_tt

.control
pre_osdi snola_lna.osdi
set num_threads=1
sp lin 101 100e9 200e9 0

* differential gain
let s21_dd = (s_3_1 - s_3_2 - s_4_1 + s_4_2) / 2
let s21_dd_db = db(s21_dd)
meas sp s21_140_db find s21_dd_db at=140e9
.endc

.end
