pigwide sweep_p1db: one tone at f, its available power stepped through compression
.include ../spice/lna.spice
.include fixture.inc

* f is a multiple of 50 MHz, so that the window holds whole periods. After each
* reset the gain recovers for about a microsecond while the gate bias follows the
* rectified signal (2.5 dB from 0.2 to 1.5 us at -8 dBm, tt, schematic), so each
* level settles for 1 us, which leaves 0.02 dB at -12 dBm. 50 points a period give
* the fundamental within 0.01 dB of 100.
.param tone_mhz=500
.param settle_ns=1000
.param window_ns=20
.param points_per_period=50

* available power from 75 ohm, set for each run below
.param tone_dbm=-30
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}
.csparam tone_mhz={tone_mhz}
.csparam settle_ns={settle_ns}
.csparam window_ns={window_ns}
.csparam points_per_period={points_per_period}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0 sin(0 {tone_volts} {tone_mhz*1meg})
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary
save v(inp) v(inn) v(outp) v(outn)

* only the last window and 5 ns before it are kept
let step = 1e-6 / (tone_mhz * points_per_period)
let stop = (settle_ns + window_ns) * 1e-9
let keep = (settle_ns - 5) * 1e-9

* -30 dBm gives the small-signal gain. Every run goes into one file, the first
* one replacing any old file.
foreach level -30 -18 -16 -14 -12 -10 -8 -6 -4
  alterparam tone_dbm=$level
  reset
  tran $&step $&stop $&keep $&step
  let source_dbm = 0 * time + $level
  let tone_hz = 0 * time + tone_mhz * 1e6
  write sweep_p1db.raw v(inp) v(inn) v(outp) v(outn) source_dbm tone_hz
  set appendwrite
end
.endc
.end
