* outputs with a decaying and a lasting 1 GHz ring, and a supply admittance of -1 mS with a dip
* to -2 mS at 50 kHz
* outp rings 1 mV and decays with 100 ns, outn keeps 0.5 mV of amplitude (1 mV peak-to-peak),
* and 2 mV (4 mV peak-to-peak) in the second run, which stands for the long feed.
.param lasting=0.5m
Bop outp 0 v=0.9+1m*exp(-time/100n)*sin(2*3.141592653589793*1e9*time)
Bon outn 0 v={0.9+lasting*sin(2*3.141592653589793*1e9*time)}
Vdd vdd 0 dc 0 ac 1
Rload vdd 0 1k
Gnegative vdd 0 vdd 0 -2m
Rbranch vdd mid 200
Cbranch mid 0 10p
* -1 kohm in series with 6.366 mH and 1.592 nF, -1 mS at 50 kHz and a Q of 2
Llow vdd low_l 6.366m
Clow low_l low_c 1.592n
Glow low_c 0 low_c 0 -1m
.control
set num_threads=1
set filetype=binary
tran 10p 1u 0 10p
write kick.raw v(outp) v(outn)
alterparam lasting=2m
reset
tran 10p 1u 0 10p
write kick_feed.raw v(outp) v(outn)
ac dec 20 1e3 10e9
let ysupply = -i(vdd)/v(vdd)
write supply.raw ysupply
.endc
.end
