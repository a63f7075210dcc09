* lna_out: output stage, sums the CG drain and the opposite CS output
.subckt lna_out cgp cgn csp csn outp outn cmout vb5 vdd vss

* M5 from the own CG drain, gm/ID about 8 at 3.1 mA. L = 0.25 trades some flicker
* noise at 40 MHz, where NF has room, for less load on cgp, whose pole sets f_high.
XM5P outp g5p vss vss sky130_fd_pr__nfet_01v8 W=108 L=0.25 nf=12 ad=15.66 as=18.27 pd=111.5 ps=130.1
XM5N outn g5n vss vss sky130_fd_pr__nfet_01v8 W=108 L=0.25 nf=12 ad=15.66 as=18.27 pd=111.5 ps=130.1

* M6 DC-coupled to the opposite CS output, mirrors M4 for about 3.1 mA.
* L = 0.15 against M4's 0.18 keeps its gate load on csn small, which sets the
* CS pole, so the mirror ratio is set by width and checked at every corner.
XM6P outp csn vdd vdd sky130_fd_pr__pfet_01v8 W=216 L=0.15 nf=12 ad=31.32 as=36.54 pd=219.5 ps=256.1
XM6N outn csp vdd vdd sky130_fd_pr__pfet_01v8 W=216 L=0.15 nf=12 ad=31.32 as=36.54 pd=219.5 ps=256.1

* coupling, about 10x the M5 gate load
XC5P g5p cgp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC5N g5n cgn sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* M5 bias from the Rout centre through vb5, so the output sits at Vgs5; 500k keeps their noise small at 40 MHz
XRB5P vb5 g5p vss sky130_fd_pr__res_high_po w=0.35 l=537
XRB5N vb5 g5n vss sky130_fd_pr__res_high_po w=0.35 l=537

* Rout, three 120 ohm units per side
XROP1 outp cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XROP2 outp cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XROP3 outp cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XRON1 outn cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XRON2 outn cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833
XRON3 outn cmout vss sky130_fd_pr__res_high_po w=5.73 l=0.833

* Rout centre to vdd, about 60 pF. Returned to vdd so that only M5's current
* reaches the supply pin at RF, as the CS centre returns to vss.
* Stripes as in lna_cs.
XDC1 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC2 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC3 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
XDC4 vdd cmout vdd vdd sky130_fd_pr__pfet_01v8 W=576 L=3 nf=24 ad=83.52 as=90.48 pd=582.96 ps=631.54
.ends lna_out
