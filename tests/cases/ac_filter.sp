* band-pass stand-in for the LNA ac bench
* Gain 2 from the pins, a 10 MHz high-pass and a 2 GHz low-pass on each side.
.param pi_value=3.141592653589793
Vp inp 0 dc 0 ac 0.5
Vn inn 0 dc 0 ac 0.5 180
Ep hp_in_p 0 inp 0 2
Cp hp_in_p hp_p 1p
Rp hp_p 0 {1/(2*pi_value*10e6*1p)}
Bp lp_in_p 0 v=v(hp_p)
Rlp lp_in_p outp {1/(2*pi_value*2e9*1p)}
Clp outp 0 1p
En hp_in_n 0 inn 0 2
Cn hp_in_n hp_n 1p
Rn hp_n 0 {1/(2*pi_value*10e6*1p)}
Bn lp_in_n 0 v=v(hp_n)
Rln lp_in_n outn {1/(2*pi_value*2e9*1p)}
Cln outn 0 1p
Ecsp csp 0 inp 0 3
Ecsn csn 0 inn 0 3
Eg1 g1p 0 inp 0 0.8
Eg4 g4p 0 inp 0 0.9
.control
set num_threads=1
set filetype=FILETYPE
ac dec 100 1k 20g
write ac.raw v(inp) v(inn) v(outp) v(outn) v(csp) v(csn) v(g1p) v(g4p)
.endc
.end
