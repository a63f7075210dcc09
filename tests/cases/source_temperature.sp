* 75 ohm source alone, with the source temperature setting of the bench fixture
.temp CIRCUIT_TEMP
Vin src 0 dc 0 ac 1
Rs src out 75 SOURCE_TEMP
.noise v(out) Vin dec 5 10e6 1e9 1
.control
set num_threads=1
set filetype=binary
run
setplot noise1
write noise.raw
.endc
.end
