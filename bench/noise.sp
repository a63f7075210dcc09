pigwide noise: noise figure from the 75 ohm source through the balun
.include ../spice/lna.spice
.include fixture.inc

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0 ac 1
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary

* An instance temp= on a resistor sets its resistance but not its noise in
* ngspice 45, which then uses TNOM plus the given value. So the source is held
* at 290 K by an offset from the circuit temperature, read after an op.
op
let source_offset = 16.85 - @r.xbalun.rsource[temp]
alter @r.xbalun.rsource[dtemp] = source_offset

* The rows read 40 MHz to 1 GHz, and 5 MHz steps put 500 MHz on the grid.
noise v(outp,outn) vsource lin 193 40meg 1g
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* Each device's share of the output noise, at the band's two ends only, where the post
* prints it. At every point of the grid the extraction's 1269 noise sources made a 45 MB file.
noise v(outp,outn) vsource lin 2 40meg 1g 1
setplot noise3
write noise_devices.raw all
.endc
.end
