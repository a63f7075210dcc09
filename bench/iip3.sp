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

* 200 ns to settle, then one whole 10 MHz beat. 50 ps is 43 points a period of the
* upper tone. Against 400 ns and two beats at 10 ps, IIP3 moved by 0.04 dB (tt, whole
* LNA extracted) for a fifth of the CPU time.
tran 50p 300n 0 50p
write iip3_low.raw v(inp) v(inn) v(outp) v(outn)

alterparam tone_dbm=-25
reset
tran 50p 300n 0 50p
write iip3_high.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
