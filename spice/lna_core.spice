* lna_core: common-gate, common-source and output pairs, both halves
.include lna_cg.spice
.include lna_cs.spice
.include lna_out.spice
.include lna_shunt.spice

* cmcs and vb4, cmout and vb5 close the M4 and M5 bias loops, and cmcs and sense the shunt loop.
* They are joined outside the core, so that a bench can open each loop at a pin.
.subckt lna_core inp inn outp outn en gain_low vb_cg vb_cs vb_casc cmcs vb4 sense cmout vb5 vdd vss
xcg inp inn cgp cgn csp csn vb_cg vdd vss lna_cg
xcs inp inn csp csn vb_cs vb_casc en cmcs vb4 vdd vss lna_cs
xout cgp cgn csp csn outp outn gain_low cmout vb5 vdd vss lna_out
xshunt sense cmcs vb_cg vdd vss lna_shunt
.ends lna_core
