pigwide loops: loop gain of the M4 and M5 self-bias loops and the shunt loop by Tian's method
.include ../spice/lna_core.spice
.include ../spice/lna_bias.spice
.include loads.inc

* The LNA as in spice/lna.spice, with cmcs, vb4 and sense, and cmout and vb5 left apart
* for the probes below.
xcore inp inn outp outn en gain_low vb_cg vb_cs vb_casc cmcs vb4 sense cmout vb5 vdd_lna 0 lna_core
xbias en vb_cg vb_cs vb_casc vdd_lna 0 lna_bias
cwvbcg vb_cg 0 20f
cwvbcs vb_cs 0 20f
cwvbcasc vb_casc 0 20f

* supply feed, enable and gain step
vsupply supply 0 dc {vdd}
lfeed supply feed 1n
rfeed feed vdd_lna 0.2
venable enable 0 dc {vdd}
vgain gain 0 dc 0
.csparam supply_volts={vdd}
renable enable en 1k
rgain gain gain_low 1k

vsource source 0 dc 0
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

* Tian probes. Each voltage source closes its loop at DC, and its current
* source injects into the same node, the gate side, where the voltage is read.
* vb4 and vb5 feed only gates, so those sources carry no DC current. sense is the source
* of the shunt's amplifier, whose current passes through vtians.
vtian4 vb4 cmcs dc 0 ac 0
itian4 0 vb4 dc 0 ac 0
vtians sense cmcs dc 0 ac 0
itians 0 sense dc 0 ac 0
vtian5 vb5 cmout dc 0 ac 0
itian5 0 vb5 dc 0 ac 0

.control
set num_threads=1
set filetype=binary
save v(vb4) i(vtian4) v(vb5) i(vtian5) v(sense) i(vtians)

* Full gain, then gain_low high, where the switched segments of M5 and M6 are cut and the
* loops through the output stage lose gain. Each loop is run with voltage, then current
* injection, and the first run's plot is kept by name.
set prefix = loops_
foreach mode full low
  * M4 loop
  alter @vtian4[acmag] = 1
  ac dec 40 1 10g
  set voltage_run = $curplot
  alter @vtian4[acmag] = 0
  alter @itian4[acmag] = 1
  ac dec 40 1 10g
  alter @itian4[acmag] = 0
  let voltage_v = {$voltage_run}.v(vb4)
  let voltage_i = {$voltage_run}.i(vtian4)
  let current_v = v(vb4)
  let current_i = i(vtian4)
  settype notype voltage_v voltage_i current_v current_i
  write {$prefix}m4.raw voltage_v voltage_i current_v current_i

  * M5 loop
  alter @vtian5[acmag] = 1
  ac dec 40 1 10g
  set voltage_run = $curplot
  alter @vtian5[acmag] = 0
  alter @itian5[acmag] = 1
  ac dec 40 1 10g
  alter @itian5[acmag] = 0
  let voltage_v = {$voltage_run}.v(vb5)
  let voltage_i = {$voltage_run}.i(vtian5)
  let current_v = v(vb5)
  let current_i = i(vtian5)
  settype notype voltage_v voltage_i current_v current_i
  write {$prefix}m5.raw voltage_v voltage_i current_v current_i

  * shunt loop
  alter @vtians[acmag] = 1
  ac dec 40 1 10g
  set voltage_run = $curplot
  alter @vtians[acmag] = 0
  alter @itians[acmag] = 1
  ac dec 40 1 10g
  alter @itians[acmag] = 0
  let voltage_v = {$voltage_run}.v(sense)
  let voltage_i = {$voltage_run}.i(vtians)
  let current_v = v(sense)
  let current_i = i(vtians)
  settype notype voltage_v voltage_i current_v current_i
  write {$prefix}shunt.raw voltage_v voltage_i current_v current_i

  alter vgain dc = $&supply_volts
  set prefix = loops_low_
end
.endc
.end
