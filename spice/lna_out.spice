* lna_out: output stage, sums the CG drain and the opposite CS output
.subckt lna_out cgp cgn csp csn outp outn gain_low cmout vb5 vdd vss

* M5 from the own CG drain, gm/ID about 9 at 2.4 mA (tt). L = 0.25 trades some flicker
* noise at 40 MHz, where NF has room, for less load on cgp, whose pole sets f_high.
* 14 fingers a side, 6 always on and 8 switched (gain step below).
XM5P outp g5p vss vss sky130_fd_pr__nfet_01v8 W=46.2 L=0.25 nf=6 ad=6.699 as=8.932 pd=47.94 ps=63.92
XM5N outn g5n vss vss sky130_fd_pr__nfet_01v8 W=46.2 L=0.25 nf=6 ad=6.699 as=8.932 pd=47.94 ps=63.92

* M6 DC-coupled to the opposite CS output, mirrors M4 for about 2.4 mA (tt).
* L = 0.15 against M4's 0.18 keeps its gate load on csn small, which sets the
* CS pole, so the mirror ratio is set by width and checked at every corner.
* Split 6 and 8 fingers as M5.
XM6P outp csn vdd vdd sky130_fd_pr__pfet_01v8 W=92.4 L=0.15 nf=6 ad=13.4 as=17.86 pd=94.14 ps=125.5
XM6N outn csp vdd vdd sky130_fd_pr__pfet_01v8 W=92.4 L=0.15 nf=6 ad=13.4 as=17.86 pd=94.14 ps=125.5

* Gain step. gain_low high turns off the switched segments of M5 and M6 at their rail ends,
* and the rest runs at the same current density, so the outputs stay at Vgs5. 8 of 14
* fingers rather than half, because the remaining segments' output resistance doubles:
* the op's ro5 of 2.2 kohm and ro6 of 450 ohm against Rout of 60 ohm and the mixer's
* 2 kohm (tt) call for 0.57, which gives 6.0 dB at tt (ac_low bench, schematic).
XM5SP outp g5p s5p vss sky130_fd_pr__nfet_01v8 W=61.6 L=0.25 nf=8 ad=8.932 as=11.16 pd=63.92 ps=79.9
XM5SN outn g5n s5n vss sky130_fd_pr__nfet_01v8 W=61.6 L=0.25 nf=8 ad=8.932 as=11.16 pd=63.92 ps=79.9
XM6SP outp csn s6p vdd sky130_fd_pr__pfet_01v8 W=123.2 L=0.15 nf=8 ad=17.86 as=22.33 pd=125.5 ps=156.9
XM6SN outn csp s6n vdd sky130_fd_pr__pfet_01v8 W=123.2 L=0.15 nf=8 ad=17.86 as=22.33 pd=125.5 ps=156.9

* Source switches, for Ron gm of 0.05 or less with their segments (9.5 and 7.9 mS at slow_cold)
* at every corner, and alike, so that the ratio of gm5 to gm6 holds in full gain. The PMOS
* is sized from the tables' on-resistance at 1.62 V of gate drive and slow_cold (3660 ohm um)
* for 0.04. The NMOS is drawn in M5's row, so at its length: the tables give 875 ohm um at
* slow_cold (208 um for 0.04), but its on-resistance is 1.7 times that at 85 C, so it is 370 um
* for 0.047 at fast_hot and 0.022 at slow_cold (op bench, schematic).
XS5P s5p gain_low_b vss vss sky130_fd_pr__nfet_01v8 W=369.6 L=0.25 nf=48 ad=53.59 as=55.83 pd=383.5 ps=399.5
XS5N s5n gain_low_b vss vss sky130_fd_pr__nfet_01v8 W=369.6 L=0.25 nf=48 ad=53.59 as=55.83 pd=383.5 ps=399.5
XS6P s6p gain_low_p vdd vdd sky130_fd_pr__pfet_01v8 W=739.2 L=0.15 nf=48 ad=107.2 as=111.6 pd=753.1 ps=784.5
XS6N s6n gain_low_p vdd vdd sky130_fd_pr__pfet_01v8 W=739.2 L=0.15 nf=48 ad=107.2 as=111.6 pd=753.1 ps=784.5

* Switch drivers. Both switch pairs must turn within a gate delay of each other, or the
* segments' current difference charges the Rout centre decoupling and the output common mode
* jumps. The NMOS switches take gain_low through one strong inverter, the PMOS switches through
* a small and a strong one. Each strong inverter drives about 2 pF of switch gate.
XINVP gain_low_b gain_low vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XINVN gain_low_b gain_low vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 8/4 rather than 2/1: the smaller one let the PMOS switches lag, 55 mV of excursion at fast_hot (extracted)
XBUFP gain_low_a gain_low vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBUFN gain_low_a gain_low vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVP gain_low_p gain_low_a vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XDRVN gain_low_p gain_low_a vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Charge compensation. When XS5 switches, s5p and s5n swing by about 0.6 V and kick the M5 gates
* through the switched segment's Cgs, and RB5 lets them recover only over about 1 us. gain_low_b
* moves the other way and puts the charge back. The kit's smallest MIM (2 um, about 9.5 fF) is
* used, because the M5 row's gain_low_b tracks add 11 fF to g5p and 6 fF to g5n after extraction.
XCKP g5p gain_low_b sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCKN g5n gain_low_b sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* coupling, about 10x the M5 gate load
XC5P g5p cgp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC5N g5n cgn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* M5 bias from the Rout centre through vb5, so the output sits at Vgs5; 500k keeps their noise small at 40 MHz
XRB5P vb5 g5p vss sky130_fd_pr__res_high_po w=0.35 l=537
XRB5N vb5 g5n vss sky130_fd_pr__res_high_po w=0.35 l=537

* Rout, two 120 ohm units per side. 60 ohm rather than 40 lowers the Rout term of the
* noise, which the gain step multiplies by about 5 in low gain.
XROP1 outp cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XROP2 outp cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XRON1 outn cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XRON2 outn cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833

* Rout centre to vdd, about 60 pF. Returned to vdd so that only M5's current
* reaches the supply pin at RF, as the CS centre returns to vss.
* Stripes as in lna_cs.
XDC1 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC2 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC3 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC4 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
.ends lna_out
