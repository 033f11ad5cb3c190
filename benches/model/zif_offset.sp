mobile-downmix model bench: residual differential if offset with the servo closed, quad held static at each lo state
.include ../../spice/downmix.spice

.param vdd=1.8
.csparam alo=0.3

* supply
vsupply vdd 0 {vdd}

* the blocks of downmix without loin, as in the zif offset bench
xbias vdd 0 en vb_rf vb_lo vb_sf bias
xrfin rf_p rf_n g_p g_n vb_rf match 0 rfin
xcore vdd 0 g_p g_n lo_gp lo_gn out_p out_n core
xbuf_p vdd 0 out_p if_p vb_sf sfbuf
xbuf_n vdd 0 out_n if_n vb_sf sfbuf
xservo vdd 0 if_p if_n out_p out_n vb_sf zif servo

* mode pins through 1 kohm, each at vss or the supply; zif is high here
.param en=1 match=0 zif=1
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* rf sources at zero, 50 ohm a leg
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* quad gates through the 50 ohm legs, at one lo flat top and then the other, set after the first op
vlo_p lo_source_p 0 1
vlo_n lo_source_n 0 1
rlo_p lo_source_p lo_gp 50
rlo_n lo_source_n lo_gn 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
op
let lo_mid = v(vb_lo)
set lo_mid = $&lo_mid
alter vlo_p dc = $lo_mid + alo
alter vlo_n dc = $lo_mid - alo
op
let state_1_offset = v(if_p) - v(if_n)
set state_1_offset = $&state_1_offset
alter vlo_p dc = $lo_mid - alo
alter vlo_n dc = $lo_mid + alo
op
let state_2_offset = v(if_p) - v(if_n)
print state_2_offset
echo "state_1_offset = $state_1_offset"
.endc
.end
