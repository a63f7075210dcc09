* 500 MHz tone through a gain of 3 with a 1 GHz harmonic, 18 mW from 1.8 V
Vtone x 0 dc 0 sin(0 10m 500e6)
Ep inp 0 x 0 0.5
En inn 0 x 0 -0.5
Bop outp 0 v=0.9+1.5*v(x)+1m*sin(2*3.141592653589793*1e9*time)
Bon outn 0 v=0.9-1.5*v(x)
Vs vsupply 0 dc 1.8
Bi isupply 0 v=10m+1m*sin(2*3.141592653589793*500e6*time)
.control
set num_threads=1
set filetype=binary
tran 5p 60n 0 5p
write function.raw v(inp) v(inn) v(outp) v(outn) v(vsupply) v(isupply)
.endc
.end
