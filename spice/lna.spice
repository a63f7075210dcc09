* lna: pigwide wideband noise-cancelling LNA
.include lna_core.spice
.include lna_bias.spice

.subckt lna inp inn outp outn en gain_low vdd vss
xcore inp inn outp outn en gain_low vb_cg vb_cs vb_casc cmcs cmcs cmcs cmout cmout vdd vss lna_core
xbias en vb_cg vb_cs vb_casc vdd vss lna_bias
.ends lna
