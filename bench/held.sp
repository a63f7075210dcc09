pigwide held: supply admittance with one node held at AC ground
.include ../spice/lna.spice
.include fixture.inc

* Each hold is the capacitance that its parameter sets (signoff sim --at hold_cmcs=1m), the RL2
* centre's through hold_ohm. Below 100 kHz a hold needs about 1 mF to stay under an ohm.
* Run outside CI to find the paths of the supply pin's response, on the extracted LNA only.
* The inner nodes are named as the extraction names them, so with --schematic those holds land on
* new floating nodes (ngspice reports a singular matrix) and the figures are wrong.
.param hold_cmcs=1e-18 hold_ohm=1e-3 hold_g5=1e-18 hold_g2=1e-18 hold_g4=1e-18
.param hold_gs=1e-18 hold_gc=1e-18 hold_x=1e-18
vsupply supply 0 dc {vdd} ac 1
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

* RL2 centre to vss, M5 and M2 gates to vss, M4 gates to vdd
chold_cmcs xlna.cmcs held_cmcs {hold_cmcs}
rhold_cmcs held_cmcs 0 {hold_ohm}
chold_g5p xlna.xcore.xout.g5p 0 {hold_g5}
chold_g5n xlna.xcore.xout.g5n 0 {hold_g5}
chold_g2p xlna.xcore.xcg.g2p 0 {hold_g2}
chold_g2n xlna.xcore.xcg.g2n 0 {hold_g2}
chold_g4p xlna.xcore.xcs.g4p vdd_lna {hold_g4}
chold_g4n xlna.xcore.xcs.g4n vdd_lna {hold_g4}

* shunt: sink gate, amplifier gate and amplifier output, each to vss
chold_gs xlna.xcore.xshunt.gs 0 {hold_gs}
chold_gc xlna.xcore.xshunt.gc 0 {hold_gc}
chold_x xlna.xcore.xshunt.x 0 {hold_x}

.control
set num_threads=1
set filetype=binary
save i(vsupply) v(vdd_lna)
alter lfeed = 1e-15
alter rfeed = 1e-3
ac dec 40 1k 5g
let ysupply = -i(vsupply) / v(vdd_lna)
settype admittance ysupply
write supply.raw ysupply
.endc
.end
