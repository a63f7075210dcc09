* supply current of known exponentials for the startup bench
* Events at 0, 40 us and 80 us, en low from 60 us to 80 us.
*   0 to 40 us: rises to 10 mA with tau 2 us (settles in 2 us ln 20)
*   40 to 60 us: falls from 10 mA to 8 mA with tau 1 us (settles in 1 us ln 5)
*   60 to 80 us: decays to 2 uA
*   80 to 120 us: rises to 9 mA with tau 3 us (settles in 3 us ln 20)
Bi n 0 v = time < 40u ? 10m*(1-exp(-time/2u)) : time < 60u ? 8m+2m*exp(-(time-40u)/1u) : time < 80u ? 2u+8m*exp(-(time-60u)/0.1u) : 9m*(1-exp(-(time-80u)/3u))
Ba a 0 v = 1.2*sin(2*3.141592653589793*time/10u)
Bb b 0 v = -2.5*exp(-(time-50u)*(time-50u)/(5u*5u))
Ren en 0 1
.control
set num_threads=1
set filetype=binary
tran 10n 120u 0 10n
let isupply = v(n)
let stress_gate_a = v(a)
let stress_gate_b = v(b)
let en = v(en)
write startup.raw isupply stress_gate_a stress_gate_b en
.endc
.end
