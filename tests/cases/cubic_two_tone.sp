* two tones through y = a1 x - a3 x^3 with a1 = 4 and a3 = 16/3 (IIP3 amplitude 1 V)
Vlow low 0 dc 0 sin(0 AMPLITUDE 450e6)
Vhigh x low dc 0 sin(0 AMPLITUDE 460e6)
Ep inp 0 x 0 0.5
En inn 0 x 0 -0.5
By y 0 v=4*v(x)-16/3*v(x)*v(x)*v(x)
Eop outp 0 y 0 0.5
Eon outn 0 y 0 -0.5
.control
set num_threads=1
set filetype=binary
tran 5p 300n 0 5p
write RAW_NAME v(inp) v(inn) v(outp) v(outn)
.endc
.end
