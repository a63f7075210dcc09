pigwide iip3_low: two tones at 450 and 460 MHz, at two levels, in low gain
.include ../spice/lna.spice
.include fixture.inc

* available power per tone from 75 ohm, set again before the second run
.param tone_dbm=-35
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc {vdd}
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

* runs as in the iip3 bench
tran 50p 300n 0 50p
write gain_low_iip3_low.raw v(inp) v(inn) v(outp) v(outn)

alterparam tone_dbm=-25
reset
tran 50p 300n 0 50p
write gain_low_iip3_high.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
