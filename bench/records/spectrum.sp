SNOLA record, wide S-parameters of the fitted model
* ======================================================================
* spectrum.sp   Model four-port S-parameters, 1 to 300 GHz
* ======================================================================

* The sweep of bench/sp.sp, so that the two compare point for point
.include lna.spice

v1     inp   0     dc 0 ac 1 portnum 1 z0 50
v2     inn   0     dc 0 ac 1 portnum 2 z0 50
v3     outp  0     dc 0 ac 1 portnum 3 z0 50
v4     outn  0     dc 0 ac 1 portnum 4 z0 50

nlna   inp inn outp outn snola_fit

.control
pre_osdi snola_lna.osdi
set num_threads=1
sp lin 300 1e9 300e9 0
write spectrum.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4
+ s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
