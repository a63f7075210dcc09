pigwide op: operating point, headroom of the stacked devices
.include ../spice/lna.spice
.include fixture.inc

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
op
let supply_ma = -1000 * i(vsupply)
let csp_v = v(xlna.xcore.csp)
let cgp_v = v(xlna.xcore.cgp)
let outp_v = v(outp)
let d1p_v = v(xlna.xcore.xcs.d1p)
let vb_cs_v = v(xlna.vb_cs)
let vb_cg_v = v(xlna.vb_cg)
let vb_casc_v = v(xlna.vb_casc)
let m1_ma = 1000 * @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[id]
let m2_ma = 1000 * @m.xlna.xcore.xcg.xm2p.msky130_fd_pr__nfet_01v8[id]
let m5_ma = 1000 * (@m.xlna.xcore.xout.xm5p.msky130_fd_pr__nfet_01v8[id] + @m.xlna.xcore.xout.xm5sp.msky130_fd_pr__nfet_01v8[id])
let m1_margin_v = @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[vdsat]
let m3_margin_v = @m.xlna.xcore.xcs.xm3p.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xcore.xcs.xm3p.msky130_fd_pr__nfet_01v8[vdsat]
let m4_margin_v = abs(@m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[vdsat])
let m5_margin_v = @m.xlna.xcore.xout.xm5p.msky130_fd_pr__nfet_01v8[vds] - @m.xlna.xcore.xout.xm5p.msky130_fd_pr__nfet_01v8[vdsat]
let m6_margin_v = abs(@m.xlna.xcore.xout.xm6p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlna.xcore.xout.xm6p.msky130_fd_pr__pfet_01v8[vdsat])
let gm1_ms = 1000 * @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[gm]
let gm4_ms = 2000 * @m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[gm]
let gm2_ms = 1000 * @m.xlna.xcore.xcg.xm2p.msky130_fd_pr__nfet_01v8[gm]

* output stage: the always-on and switched segments together, and the source switches
let gm5s = @m.xlna.xcore.xout.xm5sp.msky130_fd_pr__nfet_01v8[gm]
let gm6s = @m.xlna.xcore.xout.xm6sp.msky130_fd_pr__pfet_01v8[gm]
let gm5_ms = 1000 * (@m.xlna.xcore.xout.xm5p.msky130_fd_pr__nfet_01v8[gm] + gm5s)
let gm6_ms = 1000 * (@m.xlna.xcore.xout.xm6p.msky130_fd_pr__pfet_01v8[gm] + gm6s)
let ro5_ohm = 1 / (@m.xlna.xcore.xout.xm5p.msky130_fd_pr__nfet_01v8[gds] + @m.xlna.xcore.xout.xm5sp.msky130_fd_pr__nfet_01v8[gds])
let ro6_ohm = 1 / (@m.xlna.xcore.xout.xm6p.msky130_fd_pr__pfet_01v8[gds] + @m.xlna.xcore.xout.xm6sp.msky130_fd_pr__pfet_01v8[gds])
let switch5_ohm = 1 / @m.xlna.xcore.xout.xs5p.msky130_fd_pr__nfet_01v8[gds]
let switch6_ohm = 1 / @m.xlna.xcore.xout.xs6p.msky130_fd_pr__pfet_01v8[gds]
let switch5_gm = switch5_ohm * gm5s
let switch6_gm = switch6_ohm * gm6s
print supply_ma csp_v cgp_v outp_v d1p_v vb_cs_v vb_cg_v vb_casc_v m1_ma m2_ma m5_ma
print m1_margin_v m3_margin_v m4_margin_v m5_margin_v m6_margin_v
print gm1_ms gm4_ms gm2_ms gm5_ms gm6_ms ro5_ohm ro6_ohm switch5_ohm switch6_ohm switch5_gm switch6_gm

* what loads each pin (fF, one half): the gates behind C1 and C4, M4's gate-drain capacitance that
* csp multiplies, and M2's source junction and gate-source capacitance, which the gate boost
* multiplies. Intrinsic parts from BSIM4's cgg, cgd and cgs (magnitudes), overlaps from cgso and cgdo.
let m1_gate_ff = 1e15 * (@m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[cgg] + @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[cgso] + @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[cgdo])
let m4_gate_ff = 2e15 * (@m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgg] + @m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgso] + @m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgdo])
let m4_gd_ff = 2e15 * (abs(@m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgd]) + @m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgdo])
let m1_gd_ff = 1e15 * (abs(@m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[cgd]) + @m.xlna.xcore.xcs.xm1p.msky130_fd_pr__nfet_01v8[cgdo])
let m2_gs_ff = 1e15 * (abs(@m.xlna.xcore.xcg.xm2p.msky130_fd_pr__nfet_01v8[cgs]) + @m.xlna.xcore.xcg.xm2p.msky130_fd_pr__nfet_01v8[cgso])
let m2_bs_ff = 1e15 * @m.xlna.xcore.xcg.xm2p.msky130_fd_pr__nfet_01v8[capbs]
let m4_gdo_ff = 2e15 * @m.xlna.xcore.xcs.xm4pa.msky130_fd_pr__pfet_01v8[cgdo]
print m1_gate_ff m1_gd_ff m4_gate_ff m4_gd_ff m4_gdo_ff m2_gs_ff m2_bs_ff
.endc
.end
