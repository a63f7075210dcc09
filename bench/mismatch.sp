pigwide mismatch: common-mode drive at the pins
.include ../spice/lna.spice
.include fixture.inc

* The drive replaces the ground of the centre tap. The primary stays terminated
* in 75 ohm, and the tightly coupled halves pass the common mode to both pins.
vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0 ac 1
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(ctap) v(outp) v(outn) v(xlna.xcore.csp)
ac dec 40 100meg 1g
let vcm = v(ctap)
let csp = v(xlna.xcore.csp)
write mismatch.raw vcm v(outp) v(outn) csp
.endc
.end
