* supply current of 10 uA falling to 2 uA at 0.9 us, run for 2 us
Bi isupply 0 v=time < 0.9u ? 10u : 2u
R1 isupply 0 1
.control
set num_threads=1
set filetype=binary
tran 10n 2u
write off_low.raw v(isupply)
.endc
.end
