sp_pad resistive pad with distinct differential and common mode
* ======================================================================
* sp_pad.sp   Resistive differential pad for mixed-mode figures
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
* The resistors across the lines load the differential mode only, so the
* two modes have different figures and a pairing error shows.
rgip  inp   0     300
rgin  inn   0     300
rxi   inp   inn   220
rsp   inp   outp  60
rsn   inn   outn  60
rxo   outp  outn  220
rgop  outp  0     300
rgon  outn  0     300

.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
sp lin 300 1e9 300e9
write sp.raw
.endc

.end
