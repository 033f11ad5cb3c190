mobile-downmix model bench: lo path, rf pins with match low and high, and power-down, at the balanced operating point
.include ../../spice/downmix.spice

.param vdd=1.8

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

* one floating rf source, 50 ohm a leg, idle until the pin runs
vrf rf_source_p rf_source_n dc 0 ac 0
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rdc rf_source_n 0 1e9

* lo source, 50 ohm a leg
vlo_p lo_source_p 0 dc 0 ac 0.5
vlo_n lo_source_n 0 dc 0 ac 0.5 180
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let output_mid = (v(if_p) + v(if_n)) / 2
let supply_current = -i(vsupply)
print output_mid supply_current
ac lin 1 905e6 905e6
wrdata lo_905.dat v(lo_source_p) v(lo_source_n) v(lo_p) v(lo_n) v(xdut.lo_gp) v(xdut.lo_gn)

* rf pins with match low, then high; reset drops the alters
alter vlo_p acmag = 0
alter vlo_n acmag = 0
alter vrf acmag = 1
ac lin 16 500e6 2e9
wrdata pins_low.dat v(rf_source_p) v(rf_source_n) v(rf_p) v(rf_n)
alterparam match = 1
reset
alter vlo_p acmag = 0
alter vlo_n acmag = 0
alter vrf acmag = 1
op
ac lin 16 500e6 2e9
wrdata pins_high.dat v(rf_source_p) v(rf_source_n) v(rf_p) v(rf_n)
ac lin 1 915e6 915e6
wrdata pins_high_915.dat v(rf_source_p) v(rf_source_n) v(rf_p) v(rf_n)

* power-down
alterparam match = 0
alterparam en = 0
reset
op
let output_down = (v(if_p) + v(if_n)) / 2
let supply_current_down = -i(vsupply)
print output_down supply_current_down
.endc
.end
