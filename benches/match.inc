.param vdd=1.8
.param vcm=0

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* mode pins through 1 kohm, each at vss or the supply; match is high here, rows set vcm
.param en=1 match=1 zif=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* rf legs of 50 ohm on the pins' dc level; each leg's source drives in turn
vcm rf_common 0 {vcm}
vrf_p rf_source_p rf_common dc 0 ac 1
vrf_n rf_source_n rf_common dc 0 ac 0
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* termination alone with match low, its load on pins swung in opposite phase
xoff off_p off_n 0 0 termination
voff_common off_common 0 {vcm}
voff_p off_p off_common dc 0 ac 0.5
voff_n off_n off_common dc 0 ac 0.5 180

* lo idle, 50 ohm a leg
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vrf_p) i(vrf_n) v(off_p) v(off_n) i(voff_p) i(voff_n)
ac lin 301 0.5e9 2e9
wrdata match_p.dat v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
wrdata off_load.dat v(off_p) v(off_n) i(voff_p) i(voff_n)

alter vrf_p acmag = 0
alter vrf_n acmag = 1
ac lin 301 0.5e9 2e9
wrdata match_n.dat v(rf_p) v(rf_n) i(vrf_p) i(vrf_n)
.endc
