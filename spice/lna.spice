* lna: pigwide wideband noise-cancelling LNA
.subckt lna inp inn outp outn en vdd vss
xcg inp inn cgp cgn csp csn vb_cg vdd vss lna_cg
xcs inp inn csp csn vb_cs vb_casc en vdd vss lna_cs
xout cgp cgn csp csn outp outn vdd vss lna_out
xbias en vb_cg vb_cs vb_casc vdd vss lna_bias

* estimated wire loads between blocks, until the core is drawn
cwinp inp vss 60f
cwinn inn vss 60f
cwcsp csp vss 80f
cwcsn csn vss 80f
cwcgp cgp vss 40f
cwcgn cgn vss 40f
cwoutp outp vss 40f
cwoutn outn vss 40f
cwvbcg vb_cg vss 20f
cwvbcs vb_cs vss 20f
cwvbcasc vb_casc vss 20f
.ends lna
