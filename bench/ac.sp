pigwide ac: small-signal gain and bandwidth through the balun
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
set filetype=binary
save v(inp) v(inn) v(outp) v(outn) v(xlna.xcore.csp) v(xlna.xcore.csn) v(xlna.xcore.xcs.g1p) v(xlna.xcore.xcs.g4p)
ac dec 40 1k 20g
let csp = v(xlna.xcore.csp)
let csn = v(xlna.xcore.csn)
let g1p = v(xlna.xcore.xcs.g1p)
let g4p = v(xlna.xcore.xcs.g4p)
write ac.raw v(inp) v(inn) v(outp) v(outn) csp csn g1p g4p
.endc
.end
