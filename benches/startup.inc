.param vdd=1.8
.param ramp=20u
.csparam stop={ramp+4u}

* supply ramp from 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* mode pins through 1 kohm, each at vss or the supply; rows set en, match and zif
.param en=1 match=0 zif=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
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
save v(vdd) v(xdut.xbias.vr) v(xdut.xbias.st) v(xdut.xbias.vn)
tran 1n $&stop uic
let supply = v(vdd)
let reference = v(xdut.xbias.vr)
let startup_vgs = v(xdut.xbias.st) - v(xdut.xbias.vn)
wrdata startup.dat supply reference startup_vgs
.endc
