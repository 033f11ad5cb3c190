mobile-downmix model bench: loop gain of the zero-if servo with the quad held static, and the current it draws
.include ../../spice/downmix.spice

.param vdd=1.8
.csparam alo=0.3

* supply
vsupply vdd 0 {vdd}

* the blocks of downmix without loin, as in the servo loop bench; the servo senses the if pins through the break
xbias vdd 0 en vb_rf vb_lo vb_sf bias
xrfin rf_p rf_n g_p g_n vb_rf match 0 rfin
xcore vdd 0 g_p g_n lo_gp lo_gn out_p out_n core
xbuf_p vdd 0 out_p if_p vb_sf sfbuf
xbuf_n vdd 0 out_n if_n vb_sf sfbuf
xservo vdd 0 sense_p sense_n out_p out_n vb_sf zif servo

* mode pins through 1 kohm, each at vss or the supply; zif is high until the last run
.param en=1 match=0 zif=1
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* loop break at the servo's inputs, which are gates: the inductors close the loop at dc only,
* and the injection drives the inputs through capacitors that are shorts down to 0.1 mhz
lbreak_p if_p sense_p 1e12
lbreak_n if_n sense_n 1e12
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac 0.5 180
cinject_p inject_p sense_p 1
cinject_n inject_n sense_n 1

* rf sources idle, 50 ohm a leg
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* quad gates at the lo flat-top levels through the 50 ohm legs, set after the first op
vlo_p lo_source_p 0 1
vlo_n lo_source_n 0 1
rlo_p lo_source_p lo_gp 50
rlo_n lo_source_n lo_gn 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let lo_mid = v(vb_lo)
set lo_mid = $&lo_mid
alter vlo_p dc = $lo_mid + alo
alter vlo_n dc = $lo_mid - alo
op
let supply_zif_high = -i(vsupply)
print supply_zif_high
ac dec 10 0.1m 1g
let loop_gain = -(v(if_p) - v(if_n)) / (v(sense_p) - v(sense_n))
wrdata servo_loop.dat loop_gain

* the same flat top with zif low; reset drops the alters
alterparam zif = 0
reset
alter vlo_p dc = $lo_mid + alo
alter vlo_n dc = $lo_mid - alo
op
let supply_zif_low = -i(vsupply)
print supply_zif_low
.endc
.end
