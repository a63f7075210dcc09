* pigwide LNA bias: constant-gm reference, start-up, enable and replica bias lines
.subckt lna_bias en vb_cg vb_cs vb_casc vdd vss

* enable inverter
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, no load but gates
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum width

* constant-gm core
xna nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, gm/ID about 10 at tt like M1
xnb1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4 units
xnb2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnb4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbias degen vss vss sky130_fd_pr__res_high_po w=1.41 l=6.4 $ 1.75 kohm, 50 uA at tt
xpa nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide for headroom, Vsg 1.19 V at slow_cold
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xpa
xcpbias vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF, mirror gates follow vdd
xcnbias vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pF

* core off while en is low
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xoffn nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage

* start-up
* start_gate is high while nbias is low, and xstart then pulls the PMOS gates down. Once
* the core runs, xsense holds start_gate at vss and xpullcut, whose gate is vb_casc, leaves
* the pull-up with leakage only.
xpullcut pullup vb_casc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off once vb_casc is up
xpullup start_gate nbias pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against xsense
xsense start_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ uA once nbias is up
xcstart vdd start_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start_gate follows a fast ramp
xstart pbias start_gate start_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts the core in under 0.2 us
xstarten start_tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no start-up current while en is low

* vb_cs: M1 replica under an M3 replica, slow rise
xpcs cs_replica pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 2 x xpb, 100 uA
xncs3 cs_replica vb_casc cs_tail vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ holds xncs at the drain voltage of M1
xncs cs_tail cs_replica vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ M1 is 62.5 times wider, 6.2 mA at tt
xrcs cs_replica vb_cs vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, M1 still rises slower than the M4 loop follows
xccs vss vb_cs vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 10 pF
xoffcs vb_cs en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage

* vb_cg: M2 replica
xpcg vb_cg pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xpb, 50 uA
xncg vb_cg vb_cg vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 1/6 of M2, same density
xccg vss vb_cg vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 3 pF
xoffcg vb_cg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage

* vb_casc: M3 replica over the drain voltage of M1
xpcasc vb_casc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 2 x xpb, 100 uA
xncasc vb_casc vb_casc casc_source vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ 1/50 of M3, same density
xrcasc casc_source vss vss sky130_fd_pr__res_high_po w=1.41 l=16 $ 3.7 kohm, M1 drain at 0.35 V at tt
xccasc vss vb_casc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 3 pF
xoffcasc vb_casc en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage

* damped vdd decoupling
xrdec1 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ about 100 ohm each, 10 in parallel, at the shortest length that Magic's rules accept
xrdec2 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec3 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec4 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec5 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec6 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec7 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec8 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec9 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrdec10 vdd decap vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xcdec1 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ 6 x 18 pF
xcdec2 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
xcdec3 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
xcdec4 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
xcdec5 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
xcdec6 vss decap vss vss sky130_fd_pr__nfet_01v8 w=150 l=15 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5

.ends lna_bias
