* one tone through y = a1 x - a3 x^3 with a1 = 4 and a3 = 16/3 at stepped levels, written as bench/sweep_p1db.sp writes them
.param tone_dbm=-30
.param tone_volts={sqrt(8*75*1e-3*pow(10, tone_dbm/10))}
Vtone x 0 dc 0 sin(0 {tone_volts} 500e6)
Ep inp 0 x 0 0.5
En inn 0 x 0 -0.5
By y 0 v=4*v(x)-16/3*v(x)*v(x)*v(x)
Eop outp 0 y 0 0.5
Eon outn 0 y 0 -0.5
.control
set num_threads=1
set filetype=binary
foreach level LEVELS
  alterparam tone_dbm=$level
  reset
  tran 20p 40n 0 20p
  let source_dbm = 0 * time + $level
  let tone_hz = 0 * time + 500e6
  write sweep_p1db.raw v(inp) v(inn) v(outp) v(outn) source_dbm tone_hz
  set appendwrite
end
.endc
.end
