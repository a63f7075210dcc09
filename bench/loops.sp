pigwide loops: loop gain of the M4 and M5 self-bias loops by Tian's method
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include loads.inc

* The LNA as in spice/lna.spice, with cmcs and vb4, cmout and vb5 left apart
* for the probes below.
xcore inp inn outp outn en vb_cg vb_cs vb_casc cmcs vb4 cmout vb5 vdd_lna 0 lna_core
xbias en vb_cg vb_cs vb_casc vdd_lna 0 lna_bias
cwvbcg vb_cg 0 20f
cwvbcs vb_cs 0 20f
cwvbcasc vb_casc 0 20f

* supply feed and enable
vsupply supply 0 dc {vdd}
lfeed supply feed 1n
rfeed feed vdd_lna 0.2
venable enable 0 dc {vdd}
renable enable en 1k

vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

* Tian probes. Each voltage source closes its loop at DC, and its current
* source injects into the same node, the gate side, where the voltage is read.
* vb4 and vb5 feed only gates, so the sources carry no DC current.
vtian4 vb4 cmcs dc 0 ac 0
itian4 0 vb4 dc 0 ac 0
vtian5 vb5 cmout dc 0 ac 0
itian5 0 vb5 dc 0 ac 0

.control
set num_threads=1
set filetype=binary
save v(vb4) i(vtian4) v(vb5) i(vtian5)

* M4 loop, voltage then current injection
alter @vtian4[acmag] = 1
ac dec 40 1 10g
alter @vtian4[acmag] = 0
alter @itian4[acmag] = 1
ac dec 40 1 10g
alter @itian4[acmag] = 0
let voltage_v = ac1.v(vb4)
let voltage_i = ac1.i(vtian4)
let current_v = v(vb4)
let current_i = i(vtian4)
settype notype voltage_v voltage_i current_v current_i
write loops_m4.raw voltage_v voltage_i current_v current_i

* M5 loop, the same way
alter @vtian5[acmag] = 1
ac dec 40 1 10g
alter @vtian5[acmag] = 0
alter @itian5[acmag] = 1
ac dec 40 1 10g
let voltage_v = ac3.v(vb5)
let voltage_i = ac3.i(vtian5)
let current_v = v(vb5)
let current_i = i(vtian5)
settype notype voltage_v voltage_i current_v current_i
write loops_m5.raw voltage_v voltage_i current_v current_i
.endc
.end
