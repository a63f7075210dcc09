* 500 MHz tone through a gain that steps from GAIN_BEFORE to GAIN_AFTER at 100 ns and settles
* with a 200 ns time constant, with a common-mode pulse of 30 mV from 150 to 160 ns
.param gain_before=GAIN_BEFORE
.param gain_after=GAIN_AFTER
.param tau=200n
Vtone x 0 dc 0 sin(0 10m 500e6)
Ep inp 0 x 0 0.5
En inn 0 x 0 -0.5
Vpulse cm 0 dc 0 pwl(0 0 150n 0 150.1n 30m 160n 30m 160.1n 0)
Bgain g 0 v=time < 100n ? gain_before : gain_after + (gain_before - gain_after) * exp(-(time - 100n) / tau)
Bop outp 0 v=0.9+v(cm)+0.5*v(g)*v(x)
Bon outn 0 v=0.9+v(cm)-0.5*v(g)*v(x)
Vs vsupply 0 dc 1.8
Bi isupply 0 v=time < 100n ? 10m : 8m
.control
set num_threads=1
set filetype=binary
tran 10p 1120n 0 10p
let change_time = 0 * time + 100n
settype notype change_time
write RAW_NAME v(inp) v(inn) v(outp) v(outn) v(vsupply) v(isupply) change_time
.endc
.end
