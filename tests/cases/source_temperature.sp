* 75 ohm source alone, held at 290 K the way the noise bench holds it
.temp CIRCUIT_TEMP
.subckt balun source out
rsource source out 75
.ends
Vin src 0 dc 0 ac 1
xbalun src out balun
.control
set num_threads=1
set filetype=binary
SOURCE_TEMPERATURE_LINES
noise v(out) Vin dec 5 10e6 1e9
setplot noise1
write noise.raw
noise v(out) Vin lin 2 40e6 1e9 1
setplot noise3
write noise_devices.raw
.endc
.end
