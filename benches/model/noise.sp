mobile-downmix model bench: input-referred noise of the model with the lo held at its flat tops
.include ../../spice/downmix.spice

.param vdd=1.8
.param alo=0.3

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* mode pins through 1 kohm, each at vss or the supply; rows set en, match and zif
.param en=1 match=0 zif=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* one floating rf source, 50 ohm a leg; the noiseless resistor only gives it a dc path
vrf rf_source_p rf_source_n dc 0 ac 1
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rdc rf_source_n 0 1e9 noisy=0

* lo at its flat tops, 50 ohm a leg
vlo_p lo_source_p 0 {alo}
vlo_n lo_source_n 0 {-alo}
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(if_p, if_n) vrf lin 1 915e6 915e6 1
wrdata noise.dat inoise_spectrum
.endc
.end
