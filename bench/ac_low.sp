pigwide ac_low: small-signal gain in full gain and in low gain, through the balun
.include ../spice/lna.spice
.include fixture.inc

.csparam vdd_level={vdd}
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
save v(inp) v(inn) v(outp) v(outn)

* full gain, then gain_low high; each run is labelled with its gain_low level, and the
* first one replaces any old file
ac dec 40 1k 20g
let gain_low_v = 0 * real(frequency) + @vgain[dc]
write ac_low.raw v(inp) v(inn) v(outp) v(outn) gain_low_v
set appendwrite

alter vgain dc = vdd_level
ac dec 40 1k 20g
let gain_low_v = 0 * real(frequency) + @vgain[dc]
write ac_low.raw v(inp) v(inn) v(outp) v(outn) gain_low_v
.endc
.end
