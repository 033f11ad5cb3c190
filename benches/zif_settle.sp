mobile-downmix zif settle: the if offset after zif rises, lo and rf idle
.include ../spice/downmix.spice

.param vdd=1.8
.param rise=1u

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* zif rising through 1 kohm with a 1 ns edge; the integrator starts where zif low held it, at vss
.param en=1 match=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
vzif zif_source 0 pwl(0 0 {rise} 0 {rise+1n} {vdd})
rzif zif_source zif 1k

* rf and lo sources idle, 50 ohm a leg
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(zif) v(if_p) v(if_n)
tran 10n 300u 0 50n
wrdata zif_settle.dat v(zif) v(if_p) v(if_n)
.endc
.end
