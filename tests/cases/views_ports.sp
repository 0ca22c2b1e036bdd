views_ports four-port network with no two ports alike
* ======================================================================
* views_ports.sp   Unlike ports, so any exchange of two changes S
* ======================================================================

* ----------------------------------------------------------------------
* Ports in bench order
* ----------------------------------------------------------------------
v1    inp   0     dc 0 ac 1 portnum 1 z0 50
v2    inn   0     dc 0 ac 1 portnum 2 z0 50
v3    outp  0     dc 0 ac 1 portnum 3 z0 50
v4    outn  0     dc 0 ac 1 portnum 4 z0 50

* ----------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------
rgip  inp   0     150
rgin  inn   0     400
rxi   inp   inn   270
rsp   inp   mp    20
lsp   mp    outp  40p
rsn   inn   mn    35
csn   mn    outn  60f
rxo   outp  outn  330
rgop  outp  0     90
cgon  outn  0     15f

.control
set num_threads=1
echo istage1_ma = 5.0
echo istage2_ma = 6.0
sp lin 300 1e9 300e9
write sp.raw
.endc

.end
