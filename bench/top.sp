pigwide top: differential gain at 500 MHz of the whole drawn LNA, through the balun into the mixer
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
ac lin 1 500meg 500meg
* no AC plot, no vector and no line: a failed run prints no stale figure
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_db
.endc
.end
