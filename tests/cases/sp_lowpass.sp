sp_lowpass lossy low-pass pad, worst figures at the top of each band
* ======================================================================
* sp_lowpass.sp   Lossy low-pass pad on a 1 GHz grid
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
lsp   mp    outp  60p
rsn   inn   mn    10
lsn   mn    outn  60p
rxo   outp  outn  200
rgop  outp  0     200
rgon  outn  0     200

.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
sp lin 300 1e9 300e9
write sp.raw
.endc

.end
