* common-mode drive with known conversion to each output
Vcm vcm 0 dc 0 ac 1
Eop outp 0 vcm 0 0.02
Eon outn 0 vcm 0 0.01
Ecs csp 0 vcm 0 0.5
.control
set num_threads=1
set filetype=ascii
ac dec 10 1e6 10e9
write mismatch.raw v(vcm) v(outp) v(outn) v(csp)
.endc
.end
