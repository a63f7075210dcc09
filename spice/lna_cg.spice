* lna_cg: gate-boosted common-gate input pair
.subckt lna_cg inp inn cgp cgn csp csn vb_cg vdd vss

* common-gate pair
* gm2 = 1/(Rs (1 + A)), about 4 mS at 0.36 mA with A near 7; L = 0.3 keeps its flicker residual small
XM2P cgp g2p inp vss sky130_fd_pr__nfet_01v8 W=27 L=0.3 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16
XM2N cgn g2n inn vss sky130_fd_pr__nfet_01v8 W=27 L=0.3 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* loads, 240 ohm, a little under A Rs because the cgp pole sets the bandwidth
XRL1P vdd cgp vss sky130_fd_pr__res_high_po w=5.73 l=3.0
XRL1N vdd cgn vss sky130_fd_pr__res_high_po w=5.73 l=3.0

* gate boost from the own half's CS output, 8x the M2 gate load
XC2P g2p csp sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XC2N g2n csn sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias, its noise cancels with the M2 channel noise
XRB2P vb_cg g2p vss sky130_fd_pr__res_high_po w=0.35 l=160
XRB2N vb_cg g2n vss sky130_fd_pr__res_high_po w=0.35 l=160

* CG drain to the opposite CS output, which carries the same signal. The CS
* output is the faster node, so at high frequency cgp follows it and the CG path
* keeps up with the CS path, which helps f_high and the cancellation at 1 GHz.
* The bottom plate is on csn, the lower-impedance side.
XCXP cgp csn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCXN cgn csp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends lna_cg
