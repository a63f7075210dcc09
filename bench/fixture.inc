* pigwide testbench fixture
.include loads.inc

* The SoC's bond pad and ESD devices on each input pin, as a capacitance to vss (the pad budget,
* architecture revision 4). 0 by default, so that the specification's rows stand at bare pins;
* the own pad rows set it with at = {cpin = "0.4p"}.
.param cpin=0
cpadp inp 0 {cpin}
cpadn inn 0 {cpin}

* supply feed, enable, gain step and the LNA
lfeed supply feed 1n
rfeed feed vdd_lna 0.2
renable enable en 1k
rgain gain gain_low 1k
xlna inp inn outp outn en gain_low vdd_lna 0 lna
