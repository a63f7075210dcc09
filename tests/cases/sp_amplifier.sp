* differential transconductor on the four ports of the sparam bench
* 1 mS from the input pair to the output pair, 150 ohm across the input pair,
* and 10 Mohm back from each output to the input so that K stays finite.
V1 inp 0 dc 0 ac 1 portnum 1 z0 37.5
V2 inn 0 dc 0 ac 1 portnum 2 z0 37.5
V3 outp 0 dc 0 ac 1 portnum 3 z0 2000
V4 outn 0 dc 0 ac 1 portnum 4 z0 2000
Rin inp inn 150
G1 outn outp inp inn 1m
Rfp outp inp 10Meg
Rfn outn inn 10Meg
.control
set num_threads=1
set filetype=binary
sp dec 10 1e6 20e9
write sp.raw
.endc
.end
