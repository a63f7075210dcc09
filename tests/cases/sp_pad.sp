* 6 dB pi pad matched to 75 ohm differential, between the two port pairs
V1 inp 0 dc 0 ac 1 portnum 1 z0 37.5
V2 inn 0 dc 0 ac 1 portnum 2 z0 37.5
V3 outp 0 dc 0 ac 1 portnum 3 z0 2000
V4 outn 0 dc 0 ac 1 portnum 4 z0 2000
Rshunt_in inp inn 225
Rseries_p inp outp 28.125
Rseries_n inn outn 28.125
Rshunt_out outp outn 225
.control
set num_threads=1
set filetype=binary
sp dec 5 1e6 20e9
write sp.raw
.endc
.end
