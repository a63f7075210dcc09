pigwide supply: admittance of the supply pin
.include ../spice/lna.spice
.include fixture.inc

vsupply supply 0 dc {vdd} ac 1
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary

* The feed is shorted, so the source drives the pin. Dividing by the pin voltage
* removes what is left of it.
save i(vsupply) v(vdd_lna)
alter lfeed = 1e-15
alter rfeed = 1e-3
ac dec 40 1k 5g
let ysupply = -i(vsupply) / v(vdd_lna)
settype admittance ysupply
write supply.raw ysupply
.endc
.end
