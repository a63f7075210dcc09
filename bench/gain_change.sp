pigwide gain_change: a 500 MHz tone through a change of gain_low each way
.include ../spice/lna.spice
.include fixture.inc

* -40 dBm available from 75 ohm
.param tone_dbm=-40
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}

* gain_low before the change, 0 for the first run and 1 for the second. Each run starts
* from the operating point of that mode, which is also the settled state that the other
* run changes into, so a slow tail cannot hide behind a final value read too early.
.param start_low=0
.param change_ns=100
.csparam change_ns={change_ns}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0 pwl(0 {start_low*vdd} {change_ns*1n} {start_low*vdd} {change_ns*1n+1n} {(1-start_low)*vdd})
vsource source 0 dc 0 sin(0 {tone_volts} 500meg)
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn) v(vdd_lna) i(vsupply)

* The gain is read over 20 ns before the change and 1 us after it. 200 ps is 10 points a
* period of the tone, and ngspice steps finer at the edge by itself. Against 100 ps every
* figure moved by 0.4 mV or 0.004 dB or less (tt, slow_cold and fast_hot, whole LNA extracted).
tran 200p 1120n 0 200p
let vsupply = v(vdd_lna)
let isupply = -i(vsupply)
let change_time = 0 * time + change_ns * 1e-9
settype notype isupply change_time
write gain_change_up.raw v(inp) v(inn) v(outp) v(outn) vsupply isupply change_time

alterparam start_low=1
reset
tran 200p 1120n 0 200p
let vsupply = v(vdd_lna)
let isupply = -i(vsupply)
let change_time = 0 * time + change_ns * 1e-9
settype notype isupply change_time
write gain_change_down.raw v(inp) v(inn) v(outp) v(outn) vsupply isupply change_time
.endc
.end
