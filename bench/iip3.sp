pigwide iip3: two tones at 450 and 460 MHz, at two levels
.include ../spice/lna.spice
.include fixture.inc

* available power per tone from 75 ohm, set again before the second run
.param tone_dbm=-35
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vtone_low source tone dc 0 sin(0 {tone_volts} 450meg)
vtone_high tone 0 dc 0 sin(0 {tone_volts} 460meg)
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn)

* 400 ns to settle, then two whole 10 MHz beats
tran 10p 600n 0 10p
write iip3_low.raw v(inp) v(inn) v(outp) v(outn)

alterparam tone_dbm=-25
reset
tran 10p 600n 0 10p
write iip3_high.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
