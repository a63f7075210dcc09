pigwide kick_feed: ringing after the kick bench's kicks through a 10 nH, 0.5 ohm supply feed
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

* a package or an LDO puts this much in the feed. It resonates with the on-chip
* decoupling near 120 MHz, so 200 ps is 40 points a period there. The LNA's own fast
* modes are the kick bench's.
alter lfeed = 10n
alter rfeed = 0.5
tran 200p 600n 0 200p
write kick_feed.raw v(outp) v(outn)
.endc
.end
