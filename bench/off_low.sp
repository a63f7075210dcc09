pigwide off_low: supply current with en low and gain_low high
.include ../spice/lna.spice
.include fixture.inc

vsupply supply 0 dc {vdd}
venable enable 0 dc 0
vgain gain 0 dc {vdd}
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save i(vsupply)

* from a transient, since a failed operating point would pass for one silently
tran 10n 2u
let isupply = -i(vsupply)
settype notype isupply
write off_low.raw isupply
.endc
.end
