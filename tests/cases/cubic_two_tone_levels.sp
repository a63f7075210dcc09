* two tones at 100 and 110 MHz through y = a1 x - a3 x^3 with a1 = 4 and a3 = 16/3 (IIP3 amplitude 1 V), written as bench/sweep_iip3.sp writes them
.param tone_dbm=-30
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}
Vlow low 0 dc 0 sin(0 {tone_volts} 100e6)
Vhigh x low dc 0 sin(0 {tone_volts} 110e6)
By y 0 v=4*v(x)-16/3*v(x)*v(x)*v(x)
Eop outp 0 y 0 0.5
Eon outn 0 y 0 -0.5
.control
set num_threads=1
set filetype=binary
foreach level LEVELS
  alterparam tone_dbm=$level
  reset
  tran 50p 150n 0 50p
  let source_dbm = 0 * time + $level
  let tone_low_hz = 0 * time + 100e6
  let tone_high_hz = 0 * time + 110e6
  write sweep_iip3.raw v(outp) v(outn) source_dbm tone_low_hz tone_high_hz
  set appendwrite
end
.endc
.end
