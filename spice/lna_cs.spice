* lna_cs: common-source pair with PMOS current reuse and cascode
.subckt lna_cs inp inn csp csn vb_cs vb_casc en cmcs vb4 vdd vss

* M1, NMOS at L = 0.5 against flicker at 40 MHz, gm/ID about 9 at 6.2 mA
XM1P d1p g1p vss vss sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638
XM1N d1n g1n vss vss sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* M3 cascode, keeps the M1 Miller capacitance off the pins
XM3P csp vb_casc d1p vss sky130_fd_pr__nfet_01v8 W=276 L=0.15 nf=23 ad=41.76 as=41.76 pd=295 ps=295
XM3N csn vb_casc d1n vss sky130_fd_pr__nfet_01v8 W=276 L=0.15 nf=23 ad=41.76 as=41.76 pd=295 ps=295

* M4, PMOS carries the larger share of gm since it has little flicker noise.
* L = 0.18 rather than 0.15, because its output resistance shunts RL2 and
* drops A at fast_hot. Two halves, as the kit's model bins end near 1000 um.
XM4PA csp g4p vdd vdd sky130_fd_pr__pfet_01v8 W=580 L=0.18 nf=29 ad=87 as=87 pd=608.7 ps=608.7
XM4PB csp g4p vdd vdd sky130_fd_pr__pfet_01v8 W=580 L=0.18 nf=29 ad=87 as=87 pd=608.7 ps=608.7
XM4NA csn g4n vdd vdd sky130_fd_pr__pfet_01v8 W=580 L=0.18 nf=29 ad=87 as=87 pd=608.7 ps=608.7
XM4NB csn g4n vdd vdd sky130_fd_pr__pfet_01v8 W=580 L=0.18 nf=29 ad=87 as=87 pd=608.7 ps=608.7

* coupling, 5x the gate load with Miller counted
XC1P g1p inp sky130_fd_pr__cap_mim_m3_1 w=75 l=75
XC1N g1n inn sky130_fd_pr__cap_mim_m3_1 w=75 l=75
XC4P g4p inp sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC4N g4n inn sky130_fd_pr__cap_mim_m3_1 w=86 l=86

* gate bias, 150k keeps their noise small at 40 MHz and the start-up short
XRB1P vb_cs g1p vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB1N vb_cs g1n vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB4P vb4 g4p vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB4N vb4 g4n vss sky130_fd_pr__res_high_po w=0.35 l=160

* RL2, two 185 ohm units per side, A about 7 at tt
XRL2P1 csp cmcs vss sky130_fd_pr__res_high_po w=5.73 l=1.95
XRL2P2 csp cmcs vss sky130_fd_pr__res_high_po w=5.73 l=1.95
XRL2N1 csn cmcs vss sky130_fd_pr__res_high_po w=5.73 l=1.95
XRL2N2 csn cmcs vss sky130_fd_pr__res_high_po w=5.73 l=1.95

* RL2 centre to vss, about 60 pF so the CS pair sees RL2 in common mode too.
* It returns to vss, not vdd, so that M4's current from supply ripple is drawn
* from the pin instead of raising csp and csn against the M6 sources.
* Accumulation-mode PMOS (n-well on vss), which keeps its capacitance at
* slow_cold, where the centre sits near 0.52 V, under an NMOS threshold.
* L = 3 with 24 um fingers keeps the extracted core quick in transient.
XDC1 vss cmcs_dc vss vss sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC2 vss cmcs_dc vss vss sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC3 vss cmcs_dc vss vss sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC4 vss cmcs_dc vss vss sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54

* 10 ohm in series with the decoupling damps the shunt loop, whose gain has rolled
* off by its crossover near 400 MHz: without it the margin is about 20 degrees
XRZ1 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ2 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ3 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ4 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ5 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ6 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ7 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ8 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ9 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52
XRZ10 cmcs cmcs_dc vss sky130_fd_pr__res_high_po w=5.73 l=0.52

* power-down, holds the centre at vdd so M4, and M6 through csp and csn, carry no current
XMEN cmcs en vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lna_cs
