pigwide startup: supply ramps, a supply dip and an en cycle from zero
.include ../spice/lna.spice
.include fixture.inc

* 10 us ramp, dip at 100 us back with a 100 ns ramp at 101 us, en low from
* 200 us to 230 us. Each segment runs 100 us, well past the 50 us allowed for
* settling, so that the current at its end is the final one.
vsupply supply 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0 101u 0 101.1u {vdd})
venable enable 0 dc 0 pwl(0 0 10u {vdd} 100u {vdd} 100.1u 0 101u 0 101.1u {vdd}
+ 200u {vdd} 200.001u 0 230u 0 230.001u {vdd})
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save i(vsupply) v(en) v(inp) v(inn) v(outp)
save v(xlna.xcore.cgp) v(xlna.xcore.cgn) v(xlna.xcore.xcg_g2p) v(xlna.xcore.xcg_g2n)
save v(xlna.xcore.xcs_g1p) v(xlna.xcore.xcs_d1p) v(xlna.xcore.xout_g5p)

* 50 ns between the ramps' breakpoints, where ngspice steps finer by itself. At
* 5 ns the settle time, current and device voltage agreed within 0.1% and the off
* current within 5% (tt and fast_cold, whole LNA extracted), at six to eight times
* the CPU time.
tran 50n 330u

let isupply = -i(vsupply)
let stress_m2p_gd = v(xlna.xcore.xcg_g2p) - v(xlna.xcore.cgp)
let stress_m2p_gs = v(xlna.xcore.xcg_g2p) - v(inp)
let stress_m2n_gd = v(xlna.xcore.xcg_g2n) - v(xlna.xcore.cgn)
let stress_m2n_gs = v(xlna.xcore.xcg_g2n) - v(inn)
let stress_m1p_gd = v(xlna.xcore.xcs_g1p) - v(xlna.xcore.xcs_d1p)
let stress_m1p_gs = v(xlna.xcore.xcs_g1p)
let stress_m5p_gd = v(xlna.xcore.xout_g5p) - v(outp)
let stress_m5p_gs = v(xlna.xcore.xout_g5p)

* untyped, so they are written under their own names rather than as i() and v()
settype notype isupply stress_m2p_gd stress_m2p_gs stress_m2n_gd stress_m2n_gs
settype notype stress_m1p_gd stress_m1p_gs stress_m5p_gd stress_m5p_gs
write startup.raw isupply v(en) stress_m2p_gd stress_m2p_gs stress_m2n_gd stress_m2n_gs
+ stress_m1p_gd stress_m1p_gs stress_m5p_gd stress_m5p_gs
.endc
.end
