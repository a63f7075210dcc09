pigwide sweep_iip3: two tones at f and f + 10 MHz, at two levels
.include ../spice/lna.spice
.include fixture.inc

* f is a multiple of 10 MHz, so that one 10 MHz beat holds whole periods of
* both tones and both IM3 products. 300 ns of settling puts IIP3 within 0.01 dB
* of a 1 us run at 450 MHz (tt, schematic).
.param tone_mhz=450
.param settle_ns=300
.param window_ns=100
.param points_per_period=100

* available power per tone from 75 ohm, set for each run below
.param tone_dbm=-35
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}
.csparam tone_mhz={tone_mhz}
.csparam settle_ns={settle_ns}
.csparam window_ns={window_ns}
.csparam points_per_period={points_per_period}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vtone_low source tone dc 0 sin(0 {tone_volts} {tone_mhz*1meg})
vtone_high tone 0 dc 0 sin(0 {tone_volts} {(tone_mhz+10)*1meg})
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn)

* the step follows the upper tone, and only the last window and 5 ns before it are kept
let step = 1e-6 / ((tone_mhz + 10) * points_per_period)
let stop = (settle_ns + window_ns) * 1e-9
let keep = (settle_ns - 5) * 1e-9

* both runs go into one file, the first one replacing any old file
foreach level -35 -25
  alterparam tone_dbm=$level
  reset
  tran $&step $&stop $&keep $&step
  let source_dbm = 0 * time + $level
  let tone_low_hz = 0 * time + tone_mhz * 1e6
  let tone_high_hz = 0 * time + (tone_mhz + 10) * 1e6
  write sweep_iip3.raw v(outp) v(outn) source_dbm tone_low_hz tone_high_hz
  set appendwrite
end
.endc
.end
