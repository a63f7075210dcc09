* pigwide testbench source and loads

* balun coupling, and winding Q at 40 MHz as series resistance
.param balun_k=0.9999 balun_q=200 balun_q_freq=40meg
.param balun_ohm_per_henry={6.283185307*balun_q_freq/balun_q}

* 75 ohm source, 2 uH primary, centre-tapped 2 x 0.5 uH secondary
.subckt balun source ctap inp inn
rsource source primary 75
rprimary primary primary_coil {balun_ohm_per_henry*2u}
lprimary primary_coil 0 2u
rsecondary_p inp secondary_p {balun_ohm_per_henry*0.5u}
lsecondary_p secondary_p ctap 0.5u
lsecondary_n ctap secondary_n 0.5u
rsecondary_n secondary_n inn {balun_ohm_per_henry*0.5u}
kprimary_p lprimary lsecondary_p {balun_k}
kprimary_n lprimary lsecondary_n {balun_k}
ksecondary lsecondary_p lsecondary_n {balun_k}
.ends

* mixer input, AC-coupled
.subckt mixer_load out
cload out 0 0.5p
cblock out blocked 10n
rload blocked 0 2k
.ends
