sp_highpass lossy high-pass pad, worst figures at the bottom of each band
* ======================================================================
* sp_highpass.sp   Lossy high-pass pad on a grid off the band edges
* ======================================================================

* ----------------------------------------------------------------------
* Ports in bench order
* ----------------------------------------------------------------------
v1    inp   0     dc 0 ac 1 portnum 1 z0 50
v2    inn   0     dc 0 ac 1 portnum 2 z0 50
v3    outp  0     dc 0 ac 1 portnum 3 z0 50
v4    outn  0     dc 0 ac 1 portnum 4 z0 50

* ----------------------------------------------------------------------
* Pad
* ----------------------------------------------------------------------
rgip  inp   0     200
rgin  inn   0     200
rxi   inp   inn   200
rsp   inp   mp    10
csp   mp    outp  40f
rsn   inn   mn    10
csn   mn    outn  40f
rxo   outp  outn  200
rgop  outp  0     200
rgon  outn  0     200

* ----------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------
* A step of 299/138 GHz puts no point on 125, 130, 140, 150 or 155 GHz,
* so every band edge is interpolated.
.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
sp lin 139 1e9 300e9
write sp.raw
.endc

.end
