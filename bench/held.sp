pigwide held: supply admittance with one node held at AC ground
.include ../spice/lna.spice
.include fixture.inc

* Each hold is 1 uF when its parameter is set (signoff sim --at hold_cmcs=1u), the RL2
* centre's through hold_ohm. Run outside CI to find the paths of the supply pin's response.
.param hold_cmcs=1e-18 hold_ohm=1e-3 hold_g5=1e-18 hold_g2=1e-18 hold_g4=1e-18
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
chold_g5p xlna.xcore.xout_g5p 0 {hold_g5}
chold_g5n xlna.xcore.xout_g5n 0 {hold_g5}
chold_g2p xlna.xcore.xcg_g2p 0 {hold_g2}
chold_g2n xlna.xcore.xcg_g2n 0 {hold_g2}
chold_g4p xlna.xcore.xcs_g4p vdd_lna {hold_g4}
chold_g4n xlna.xcore.xcs_g4n vdd_lna {hold_g4}

.control
set num_threads=1
set filetype=binary
save i(vsupply) v(vdd_lna)
alter lfeed = 1e-15
alter rfeed = 1e-3
ac dec 40 100k 5g
let ysupply = -i(vsupply) / v(vdd_lna)
settype admittance ysupply
write supply.raw ysupply
.endc
.end
