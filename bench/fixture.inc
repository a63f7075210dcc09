* pigwide testbench fixture
.include loads.inc

* supply feed, enable, gain step and the LNA
lfeed supply feed 1n
rfeed feed vdd_lna 0.2
renable enable en 1k
rgain gain gain_low 1k
xlna inp inn outp outn en gain_low vdd_lna 0 lna
