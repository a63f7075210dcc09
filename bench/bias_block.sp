* lna_bias block bench: start-up, enable and bias lines
.include ../spice/lna_bias.spice
.param vdd=1.8

* Three copies of the block run side by side, each from its own feed: a 10 us supply ramp,
* a 100 ns supply ramp, and a steady supply with en taken low and high again.

* supplies through 0.2 ohm and 1 nH
vslow supply_slow 0 pwl(0 0 1u 0 11u {vdd})
vfast supply_fast 0 pwl(0 0 1u 0 1.1u {vdd})
vsteady supply_steady 0 {vdd} ac 1
rslow supply_slow feed_slow 0.2
rfast supply_fast feed_fast 0.2
rsteady supply_steady feed_steady 0.2
lslow feed_slow vdd_slow 1n
lfast feed_fast vdd_fast 1n
lsteady feed_steady vdd_steady 1n

* en through 1 kohm
venon en_on 0 pulse(0 {vdd} 0 1n 1n 1 2)
vencycle en_cycle 0 pulse({vdd} 0 5u 1n 1n 20u 200u)
renslow en_on en_slow 1k
renfast en_on en_fast 1k
rensteady en_cycle en_steady 1k

xslow en_slow cg_slow cs_slow casc_slow vdd_slow 0 lna_bias
xfast en_fast cg_fast cs_fast casc_fast vdd_fast 0 lna_bias
xsteady en_steady cg_steady cs_steady casc_steady vdd_steady 0 lna_bias

* Each copy drives the M1, M2 and M3 pairs through 150 kohm. Their drains hang on
* separate sources (csp at vdd - 1 V, the slow_cold level, and cgp near vdd), so the
* supply current is the block's own.
.subckt load cs cg casc supply
bcsp csp 0 v=max(v(supply) - 1.0, 0)
bcgp cgp 0 v=max(v(supply) - 0.1, 0)
rcs1 cs gate1a 150k
rcs2 cs gate1b 150k
rcg1 cg gate2a 150k
rcg2 cg gate2b 150k
rcasc1 casc gate3a 150k
rcasc2 casc gate3b 150k
xm1a tail_a gate1a 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm1b tail_b gate1b 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a csp gate3a tail_a 0 sky130_fd_pr__nfet_01v8 w=230 l=0.15 nf=23 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b csp gate3b tail_b 0 sky130_fd_pr__nfet_01v8 w=230 l=0.15 nf=23 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2a cgp gate2a 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.3 nf=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm2b cgp gate2b 0 0 sky130_fd_pr__nfet_01v8 w=36 l=0.3 nf=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends load

xloadslow cs_slow cg_slow casc_slow vdd_slow load
xloadfast cs_fast cg_fast casc_fast vdd_fast load
xloadsteady cs_steady cg_steady casc_steady vdd_steady load

* kick on the core for the stability run, idle in the start-up run
ikick 0 xsteady.nbias pulse(0 0 100n 100p 100p 1n 2u)

.save i(vslow) i(vfast) i(vsteady) v(vdd_steady) v(cs_slow) v(cs_fast) v(cs_steady) v(cg_steady) v(casc_steady) v(xsteady.nbias)
.save v(xloadsteady.tail_a) v(xloadsteady.csp) @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[id]
.save @m.xsteady.xpb.msky130_fd_pr__pfet_01v8[id] @m.xsteady.xpullup.msky130_fd_pr__pfet_01v8[id] v(xsteady.degen) @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[gm]
.save @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xloadsteady.xm3a.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* start-up and enable
tran 5n 125u 0 50n

let on_slow = -i(vslow)
let on_fast = -i(vfast)
let on_steady = -i(vsteady)
meas tran final_slow avg on_slow from=115u to=125u
meas tran final_fast avg on_fast from=115u to=125u
meas tran final_steady avg on_steady from=115u to=125u
let error_slow = abs(on_slow / final_slow - 1)
let error_fast = abs(on_fast / final_fast - 1)
let error_steady = abs(on_steady / final_steady - 1)

* A settled current must stay within 5% to the end of the run, or the crossing found
* below would be an early one.
meas tran end_slow max error_slow from=100u to=125u
meas tran end_fast max error_fast from=100u to=125u
meas tran end_steady max error_steady from=100u to=125u
if end_slow > 0.05 or end_fast > 0.05 or end_steady > 0.05
  echo Error: supply current still moving at the end of the run
end
meas tran cross_slow when error_slow=0.05 cross=last
meas tran cross_fast when error_fast=0.05 cross=last
meas tran cross_steady when error_steady=0.05 cross=last

* settle times from the start of each ramp and from en rising
let settle_slow_us = (cross_slow - 1u) * 1e6
let settle_fast_us = (cross_fast - 1u) * 1e6
let settle_en_us = (cross_steady - 25u) * 1e6
print settle_slow_us settle_fast_us settle_en_us

* vb_cs, the slowest line, within 1% of its end value
meas tran cs_final_slow avg v(cs_slow) from=115u to=125u
meas tran cs_final_fast avg v(cs_fast) from=115u to=125u
meas tran cs_final_steady avg v(cs_steady) from=115u to=125u
let cs_error_slow = abs(v(cs_slow) / cs_final_slow - 1)
let cs_error_fast = abs(v(cs_fast) / cs_final_fast - 1)
let cs_error_steady = abs(v(cs_steady) / cs_final_steady - 1)
meas tran cs_end_slow max cs_error_slow from=100u to=125u
meas tran cs_end_fast max cs_error_fast from=100u to=125u
meas tran cs_end_steady max cs_error_steady from=100u to=125u
if cs_end_slow > 0.01 or cs_end_fast > 0.01 or cs_end_steady > 0.01
  echo Error: vb_cs still moving at the end of the run
end
meas tran cs_cross_slow when cs_error_slow=0.01 cross=last
meas tran cs_cross_fast when cs_error_fast=0.01 cross=last
meas tran cs_cross_steady when cs_error_steady=0.01 cross=last
let vb_settle_slow_us = (cs_cross_slow - 1u) * 1e6
let vb_settle_fast_us = (cs_cross_fast - 1u) * 1e6
let vb_settle_en_us = (cs_cross_steady - 25u) * 1e6
print vb_settle_slow_us vb_settle_fast_us vb_settle_en_us

* operating point at the end of the run
meas tran iref avg @m.xsteady.xpb.msky130_fd_pr__pfet_01v8[id] from=115u to=125u
meas tran vb_cs avg v(cs_steady) from=115u to=125u
meas tran vb_cg avg v(cg_steady) from=115u to=125u
meas tran vb_casc avg v(casc_steady) from=115u to=125u
meas tran m1 avg @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[id] from=115u to=125u
meas tran vds1 avg v(xloadsteady.tail_a) from=115u to=125u
meas tran csp avg v(xloadsteady.csp) from=115u to=125u
meas tran vdsat1 avg @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[vdsat] from=115u to=125u
meas tran vdsat3 avg @m.xloadsteady.xm3a.msky130_fd_pr__nfet_01v8[vdsat] from=115u to=125u
meas tran degen avg v(xsteady.degen) from=115u to=125u
meas tran gm1 avg @m.xloadsteady.xm1a.msky130_fd_pr__nfet_01v8[gm] from=115u to=125u
meas tran pullup avg @m.xsteady.xpullup.msky130_fd_pr__pfet_01v8[id] from=115u to=125u
let iref_ua = iref * 1e6
let start_na = abs(pullup) * 1e9
let rbias_kohm = degen / iref / 1e3
let gm1_rbias = gm1 * degen / iref
let on_ma = final_steady * 1e3
let m1_ma = m1 * 1e3
let margin1_mv = (vds1 - vdsat1) * 1e3
let margin3_mv = (csp - vds1 - vdsat3) * 1e3
print iref_ua rbias_kohm gm1_rbias start_na vb_cs vb_cg vb_casc on_ma m1_ma margin1_mv margin3_mv

* en low
meas tran off_current avg on_steady from=20u to=25u
meas tran cs_off max v(cs_steady) from=20u to=25u
meas tran cg_off max v(cg_steady) from=20u to=25u
meas tran casc_off max v(casc_steady) from=20u to=25u
let off_na = off_current * 1e9
let vb_off_uv = max(max(cs_off, cg_off), casc_off) * 1e6
print off_na vb_off_uv

* slow rise of vb_cs after en rises
meas tran cs_rise when v(cs_steady)=0.9*vb_cs rise=1 from=25u
let vb_cs_rise_us = (cs_rise - 25u) * 1e6
print vb_cs_rise_us

* supply admittance of the block, and its damped decoupling at 10 MHz
ac dec 20 1meg 5g
let admittance = -i(vsteady) / v(vdd_steady)
let admittance_real = real(admittance)
let impedance_real = real(1 / admittance)
let impedance_imag = imag(1 / admittance)
meas ac admittance_min min admittance_real from=1meg to=5g
meas ac dec_real find impedance_real at=10meg
meas ac dec_imag find impedance_imag at=10meg
let y_min_real_us = admittance_min * 1e6
let dec_res_ohm = dec_real
let dec_cap_pf = -1 / (2 * pi * 10meg * dec_imag) * 1e12
print y_min_real_us dec_res_ohm dec_cap_pf

* stability: 1 ns, 20 uA kick into the core from the operating point
alter @ikick[pulse] = [ 0 20u 100n 100p 100p 1n 2u ]
tran 10p 1u 0 10p
meas tran kick_level avg @m.xsteady.xpb.msky130_fd_pr__pfet_01v8[id] from=50n to=100n
meas tran kick_peak max v(xsteady.nbias) from=100n to=200n
meas tran kick_base avg v(xsteady.nbias) from=50n to=100n
meas tran kick_low min v(xsteady.nbias) from=102n to=1u
meas tran kick_ring pp v(xsteady.nbias) from=900n to=1u
let kick_iref_ua = kick_level * 1e6
let kick_peak_mv = (kick_peak - kick_base) * 1e3
let kick_undershoot_mv = (kick_base - kick_low) * 1e3
let kick_ring_uv = kick_ring * 1e6
print kick_iref_ua kick_peak_mv kick_undershoot_mv kick_ring_uv
.endc

.end
