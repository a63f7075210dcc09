* resistors from single ports of the sparam bench to ground
* 100 ohm from port 1 and 50 ohm from port 3, ports 2 and 4 open.
V1 p1 0 dc 0 ac 1 portnum 1 z0 37.5
V2 p2 0 dc 0 ac 1 portnum 2 z0 37.5
V3 p3 0 dc 0 ac 1 portnum 3 z0 2000
V4 p4 0 dc 0 ac 1 portnum 4 z0 2000
R1 p1 0 100
R3 p3 0 50
.control
set num_threads=1
set filetype=binary
sp dec 5 1e6 20e9
write sp.raw
.endc
.end
