pigwide core: differential gain at 500 MHz of the drawn core alone, through the balun into the mixer
.include ../spice/lna_bias.spice
.include fixture.inc

* fixture.inc instantiates an lna: here it is the core with the bias block's schematic, joined
* as in spice/lna.spice (vb4 and sense to cmcs, vb5 to cmout). The estimated wire loads of lna.spice are
* left out, since the core's extracted netlist carries its own.
.subckt lna inp inn outp outn en gain_low vdd vss
xcore inp inn outp outn en gain_low vb_cg vb_cs vb_casc cmcs cmcs cmcs cmout cmout vdd vss lna_core
xbias en vb_cg vb_cs vb_casc vdd vss lna_bias
.ends lna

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
