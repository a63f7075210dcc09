pigwide function: 500 MHz tone in transient
.include ../spice/lna.spice
.include fixture.inc

* -40 dBm available from 75 ohm
.param tone_dbm=-40
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0 sin(0 {tone_volts} 500meg)
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn) v(vdd_lna) i(vsupply)
* 40 ns for the balun and coupling to settle, then the 20 ns window. 50 ps is 40 points
* a period of the tone.
tran 50p 60n 0 50p
let vsupply = v(vdd_lna)
let isupply = -i(vsupply)
* a current vector would be written as i(isupply)
settype notype isupply
write function.raw v(inp) v(inn) v(outp) v(outn) vsupply isupply
.endc
.end
