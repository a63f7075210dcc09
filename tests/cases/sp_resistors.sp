* resistors across the port pairs of the sparam bench
* 150 ohm across ports 1 and 2, 1 kohm across ports 3 and 4.
V1 p1 0 dc 0 ac 1 portnum 1 z0 37.5
V2 p2 0 dc 0 ac 1 portnum 2 z0 37.5
V3 p3 0 dc 0 ac 1 portnum 3 z0 2000
V4 p4 0 dc 0 ac 1 portnum 4 z0 2000
Rin p1 p2 150
Rout p3 p4 1k
.control
set num_threads=1
set filetype=binary
sp dec 5 1e6 20e9
write sp.raw
.endc
.end
