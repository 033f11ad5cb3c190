mobile-downmix wake: en rising with the supply up, lo and rf idle
.include ../spice/downmix.spice

.param vdd=1.8
.param rise=0.5u
.csparam stop={rise+4u}

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* en rising through 1 kohm with a 1 ns edge, match and zif low
ven en_source 0 pwl(0 0 {rise} 0 {rise+1n} {vdd})
ren en_source en 1k
.param match=0 zif=0
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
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
save v(en) v(xdut.vb_rf) v(xdut.vb_lo) v(xdut.vb_sf) v(xdut.g_p) v(xdut.g_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
tran 1n $&stop 0 2n
wrdata wake.dat v(en) v(xdut.vb_rf) v(xdut.vb_lo) v(xdut.vb_sf) v(xdut.g_p) v(xdut.g_n) v(xdut.lo_gp) v(xdut.lo_gn) v(xdut.out_p) v(xdut.out_n)
.endc
.end
