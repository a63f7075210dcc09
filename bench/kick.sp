pigwide kick: ringing after supply and input kicks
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

* 1 pC into the supply pin, 0.1 pC into the input pin
ikick_supply 0 vdd_lna dc 0 pulse(0 10m 10n 10p 10p 100p)
ikick_input 0 inp dc 0 pulse(0 1m 20n 10p 10p 100p)

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)

* 100 ps holds 20 points a period at the 1 nH feed's resonance near 500 MHz. The modes
* past f_high have died out long before the window. Against 50 ps the ringing moved by
* 0.02 uV, and against 20 ps by 0.06 uV (tt, whole LNA extracted).
tran 100p 600n 0 100p
write kick.raw v(outp) v(outn)

.endc
.end
