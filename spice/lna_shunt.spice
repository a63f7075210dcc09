* lna_shunt: active shunt that holds the RL2 centre at AC ground
.subckt lna_shunt sense cmcs vb_cg vdd vss

* sink, at M2's current density from vb_cg, about 1.3 mA and 14 mS at tt
XMS cmcs gs vss vss sky130_fd_pr__nfet_01v8 W=108 L=0.3 nf=12 ad=15.66 as=18.27 pd=111.5 ps=130.1
* 500k with CS puts the shunt's lower corner near 100 kHz, under the M4 loop's crossover
XRBS vb_cg gs vss sky130_fd_pr__res_high_po w=0.35 l=537
* 12x the sink's gate load
XCS gs x sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* common-gate amplifier, gain about 20 from sense to x
* The source is the sense pin, joined to cmcs outside the core so that the loops bench can open
* the shunt loop there.
XMC x gc sense vss sky130_fd_pr__nfet_01v8 W=96 L=0.3 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* ML carries most of MC's current and RL the rest, which sets the DC level of x without a bias loop
XML x gp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XRL vdd x vss sky130_fd_pr__res_high_po w=0.35 l=10

* MC gate from a 1/12 replica on the same source, filtered to 11 kHz
XMCR gr gr sense vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC gr gp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRCG gr gc vss sky130_fd_pr__res_high_po w=0.35 l=537
XCC vss gc vss vss sky130_fd_pr__nfet_01v8 W=160 L=20 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* PMOS gate line, 50 uA from a vb_cg replica
XMPR gp gp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNR gp vb_cg vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XCP vdd gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends lna_shunt
