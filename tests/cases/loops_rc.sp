* two loops of known gain, each a transconductor and two RC poles, probed as in bench/loops.sp
* Loop m4: 31.6 mS into 1 kohm || 1.59 nF, then 1 kohm into 100 pF || 100 kohm back to its input.
* Loop m5: the same with 10 mS and 200 pF, a wider first pole and no load at the input.
* Loop shunt: 31.6 mS into 1 kohm || 159 pF, then a 1.59 nF series capacitor into 1 kohm
* (a 100 kHz high-pass), and 1 kohm into 7.96 pF (20 MHz) back to its input.
* Each loop is run twice, the second time with loop m5's first resistor at 500 ohm.
.param gm4=31.6m gm5=10m gms=31.6m
g4 a4 0 vb4 0 {gm4}
r4a a4 0 1k
c4a a4 0 1.59n
e4 b4 0 a4 0 1
r4b b4 cm4 1k
c4b cm4 0 100p
r4load vb4 0 100k
vtian4 vb4 cm4 dc 0 ac 0
itian4 0 vb4 dc 0 ac 0
g5 a5 0 vb5 0 {gm5}
r5a a5 0 1k
c5a a5 0 200p
e5 b5 0 a5 0 1
r5b b5 cm5 1k
c5b cm5 0 100p
vtian5 vb5 cm5 dc 0 ac 0
itian5 0 vb5 dc 0 ac 0
gs as 0 vbs 0 {gms}
rsa as 0 1k
csa as 0 159p
es bs 0 as 0 1
csb bs hs 1.59n
rsb hs 0 1k
es2 ds 0 hs 0 1
rsc ds cms 1k
csc cms 0 7.96p
vtians vbs cms dc 0 ac 0
itians 0 vbs dc 0 ac 0
.control
set num_threads=1
set filetype=binary
set prefix = loops_
foreach mode full low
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
  alter @vtians[acmag] = 1
  ac dec 40 1 10g
  set voltage_run = $curplot
  alter @vtians[acmag] = 0
  alter @itians[acmag] = 1
  ac dec 40 1 10g
  alter @itians[acmag] = 0
  let voltage_v = {$voltage_run}.v(vbs)
  let voltage_i = {$voltage_run}.i(vtians)
  let current_v = v(vbs)
  let current_i = i(vtians)
  settype notype voltage_v voltage_i current_v current_i
  write {$prefix}shunt.raw voltage_v voltage_i current_v current_i
  * the second mode halves loop m5's first-stage load, as gain_low halves M5's gm
  alter r5a = 500
  set prefix = loops_low_
end
.endc
.end
