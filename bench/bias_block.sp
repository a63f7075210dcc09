pigwide bias block: start-up and enable of the drawn bias block, loaded by the core's schematic
.include ../spice/lna_core.spice
.include fixture.inc

* fixture.inc instantiates an lna: here the core's schematic biased by the bias block under
* test, joined as in spice/lna.spice (vb4 and sense to cmcs, vb5 to cmout). vbias reads the bias
* block's own supply current.
.subckt lna inp inn outp outn en gain_low vdd vss
xcore inp inn outp outn en gain_low vb_cg vb_cs vb_casc cmcs cmcs cmcs cmout cmout vdd vss lna_core
vbias vdd vdd_bias 0
xbias en vb_cg vb_cs vb_casc vdd_bias vss lna_bias
.ends lna

* 10 us supply ramp with en following it, then en low from 70 us to 90 us. Each segment
* runs 70 us, well past the 50 us allowed for settling, so that its last 10 us give the
* final current.
vsupply supply 0 dc 0 pwl(0 0 10u {vdd})
venable enable 0 dc 0 pwl(0 0 10u {vdd} 70u {vdd} 70.001u 0 90u 0 90.001u {vdd})
vgain gain 0 dc 0
vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
save i(vsupply) i(v.xlna.vbias) v(xlna.vb_cg) v(xlna.vb_cs) v(xlna.vb_casc)
tran 5n 160u

let isupply = -i(vsupply)
let ibias = i(v.xlna.vbias)

* operating point at the end of each segment, with en low over the last 5 us of its interval
meas tran supply_ramp avg isupply from=60u to=70u
meas tran supply_final avg isupply from=150u to=160u
meas tran supply_off avg isupply from=85u to=90u
meas tran bias_final avg ibias from=150u to=160u
meas tran line_cg avg v(xlna.vb_cg) from=150u to=160u
meas tran line_cs avg v(xlna.vb_cs) from=150u to=160u
meas tran line_casc avg v(xlna.vb_casc) from=150u to=160u

* Settling: the last time in each segment at which the current lies more than 5% from the
* current at the end of the run. Both segments are held to that one final value, so that a
* start-up stuck after the ramp cannot settle to its own low current. Vector arithmetic
* rather than a when-measure, which fails, and keeps an old value, when nothing crosses.
let outside = abs(isupply - supply_final) gt 0.05 * supply_final
let settle_ramp_us = vecmax(outside * (time lt 70u) * time) * 1e6
let settle_en_us = (vecmax(outside * (time ge 90u) * time) - 90u) * 1e6
let settle_us = max(settle_ramp_us, settle_en_us)
let bias_outside = abs(ibias - bias_final) gt 0.05 * bias_final
let bias_ramp_us = vecmax(bias_outside * (time lt 70u) * time) * 1e6
let bias_en_us = (vecmax(bias_outside * (time ge 90u) * time) - 90u) * 1e6

* The mirror array carries seven reference currents (xpa, xpb, xpcg, 2 x xpcs, 2 x xpcasc),
* so the block's own supply current over seven stands for the reference current.
let iref_ua = bias_final / 7 * 1e6
let bias_ua = bias_final * 1e6
let vb_cg_v = line_cg
let vb_cs_v = line_cs
let vb_casc_v = line_casc
let on_ma = supply_final * 1e3
let on_ramp_ma = supply_ramp * 1e3
let off_ua = supply_off * 1e6

* a block that never draws its current has no settling time to print
if supply_final > 1m
  print settle_us settle_ramp_us settle_en_us bias_ramp_us bias_en_us
else
  echo Error: supply current under 1 mA at the end of the run
end
print iref_ua bias_ua vb_cg_v vb_cs_v vb_casc_v on_ma on_ramp_ma off_ua
.endc
.end
