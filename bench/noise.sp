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

* 5 MHz steps put 40 MHz, 500 MHz and 1 GHz on the grid
noise v(outp,outn) vsource lin 399 10meg 2g 1
setplot noise1
write noise.raw all
.endc
.end
