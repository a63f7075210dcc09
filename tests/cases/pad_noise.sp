* matched 75 ohm pi pad, noise at 290 K
* The output is left open: a noise figure does not depend on the load, and
* a noisy load resistor would add its own noise to the pad's.
.param loss_db=LOSS_DB
.param ratio={pwr(10, loss_db/20)}
.param rshunt={75*(ratio+1)/(ratio-1)}
.param rseries={75*(ratio*ratio-1)/(2*ratio)}
.temp 16.85
Vin src 0 dc 0 ac 1
Rs src in 75
Rshunt_in in 0 {rshunt}
Rseries in out {rseries}
Rshunt_out out 0 {rshunt}
.noise v(out) Vin dec 10 10e6 2e9 1
.control
set num_threads=1
set filetype=binary
NOISE_UNITS
run
setplot noise1
write noise.raw
* each resistor's share at the band's ends, as the noise bench writes it
noise v(out) Vin lin 2 40e6 1e9 1
setplot noise3
write noise_devices.raw
.endc
.end
