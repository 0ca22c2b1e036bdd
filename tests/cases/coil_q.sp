coil_q series-branch and one-port Q of the lumped coil
* ======================================================================
* coil_q.sp   Coil model Q at 40, 100 and 120 pH
* ======================================================================

.include coil.spice

* ----------------------------------------------------------------------
* Series branch, ports 1 to 6
* ----------------------------------------------------------------------
v1    a40   0     dc 0 ac 1 portnum 1 z0 50
v2    b40   0     dc 0 ac 1 portnum 2 z0 50
v3    a100  0     dc 0 ac 1 portnum 3 z0 50
v4    b100  0     dc 0 ac 1 portnum 4 z0 50
v5    a120  0     dc 0 ac 1 portnum 5 z0 50
v6    b120  0     dc 0 ac 1 portnum 6 z0 50
xs40  a40   b40   0     coil l=40p
xs100 a100  b100  0     coil l=100p
xs120 a120  b120  0     coil l=120p

* ----------------------------------------------------------------------
* One port, far end grounded, ports 7 to 9
* ----------------------------------------------------------------------
v7    p40   0     dc 0 ac 1 portnum 7 z0 50
v8    p100  0     dc 0 ac 1 portnum 8 z0 50
v9    p120  0     dc 0 ac 1 portnum 9 z0 50
xp40  p40   0     0     coil l=40p
xp100 p100  0     0     coil l=100p
xp120 p120  0     0     coil l=120p

.control
set num_threads=1
sp lin 3 130e9 150e9
write coil.raw y_2_1 y_4_3 y_6_5 z_7_7 z_8_8 z_9_9
.endc

.end
