* two-run stand-in for the gain-step bench
* Full gain 2 with a 2 GHz low-pass, then low gain 1 with a 1 GHz low-pass, a 10 MHz high-pass in
* both. Each run carries its gain_low level, FULL_LEVEL and LOW_LEVEL.
.param pi_value=3.141592653589793
.param stage_gain=2 corner_high=2e9
Vp inp 0 dc 0 ac 0.5
Vn inn 0 dc 0 ac 0.5 180
Ep hp_in_p 0 inp 0 {stage_gain}
Cp hp_in_p hp_p 1p
Rp hp_p 0 {1/(2*pi_value*10e6*1p)}
Bp lp_in_p 0 v=v(hp_p)
Rlp lp_in_p outp {1/(2*pi_value*corner_high*1p)}
Clp outp 0 1p
En hp_in_n 0 inn 0 {stage_gain}
Cn hp_in_n hp_n 1p
Rn hp_n 0 {1/(2*pi_value*10e6*1p)}
Bn lp_in_n 0 v=v(hp_n)
Rln lp_in_n outn {1/(2*pi_value*corner_high*1p)}
Cln outn 0 1p
.control
set num_threads=1
set filetype=binary
ac dec 100 1k 20g
let gain_low_v = 0 * real(frequency) + FULL_LEVEL
write ac_low.raw v(inp) v(inn) v(outp) v(outn) gain_low_v
set appendwrite
alterparam stage_gain=1
alterparam corner_high=1e9
reset
ac dec 100 1k 20g
let gain_low_v = 0 * real(frequency) + LOW_LEVEL
write ac_low.raw v(inp) v(inn) v(outp) v(outn) gain_low_v
.endc
.end
