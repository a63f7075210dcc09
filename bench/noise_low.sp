pigwide noise_low: noise figure in full and in low gain
.include ../spice/lna.spice
.include fixture.inc

.csparam supply_volts={vdd}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0
vsource source 0 dc 0 ac 1
vcm ctap 0 dc 0
xbalun source ctap inp inn balun
xloadp outp mixer_load
xloadn outn mixer_load

.control
set num_threads=1
set filetype=binary

* the source at 290 K and the grid of 40 MHz to 1 GHz in 5 MHz steps, as in the noise bench
op
let source_offset = 16.85 - @r.xbalun.rsource[temp]
alter @r.xbalun.rsource[dtemp] = source_offset

noise v(outp,outn) vsource lin 193 40meg 1g
setplot noise1
write noise_full.raw inoise_spectrum onoise_spectrum

alter vgain dc = $&supply_volts
noise v(outp,outn) vsource lin 193 40meg 1g
setplot noise3
write noise_low.raw inoise_spectrum onoise_spectrum
.endc
.end
