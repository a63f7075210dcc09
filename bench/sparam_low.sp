pigwide sparam_low: four-port S-parameters at the pins in full and in low gain
.include ../spice/lna.spice
.include fixture.inc

.csparam supply_volts={vdd}

vsupply supply 0 dc {vdd}
venable enable 0 dc {vdd}
vgain gain 0 dc 0

* ports as in the sparam bench
vport1 inp 0 dc 0 ac 1 portnum 1 z0 37.5
vport2 inn 0 dc 0 ac 1 portnum 2 z0 37.5
ltee_p inp 0 1
ltee_n inn 0 1
cblock_p outp port3 10n
cblock_n outn port4 10n
vport3 port3 0 dc 0 ac 1 portnum 3 z0 2000
vport4 port4 0 dc 0 ac 1 portnum 4 z0 2000

.control
set num_threads=1
set filetype=binary
sp dec 40 10meg 10g
write sp_full.raw S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter vgain dc = $&supply_volts
sp dec 40 10meg 10g
write sp_low.raw S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
