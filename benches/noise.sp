mobile-downmix noise: double-sideband noise figure estimate with the quad held static
.include ../spice/downmix.spice

.param vdd=1.8
.csparam alo=0.3
.csparam zif_level={zif}

* supply
vsupply vdd 0 {vdd}

* the blocks of downmix without loin, whose capacitors would leave the quad gates at vb_lo
xbias vdd 0 en vb_rf vb_lo vb_sf bias
xrfin rf_p rf_n g_p g_n vb_rf match 0 rfin
xcore vdd 0 g_p g_n lo_gp lo_gn out_p out_n core
xbuf_p vdd 0 out_p if_p vb_sf sfbuf
xbuf_n vdd 0 out_n if_n vb_sf sfbuf
xservo vdd 0 if_p if_n out_p out_n vb_sf zif servo

* mode pins through 1 kohm, each at vss or the supply; rows set en, match and zif
.param en=1 match=0 zif=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* one floating rf source for .noise, 50 ohm a leg; the noiseless resistor only gives it a dc path
vrf rf_source_p rf_source_n dc 0 ac 1
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
rdc rf_source_n 0 1e9 noisy=0

* quad gates at the lo flat-top levels through the 50 ohm legs, set after the first op
vlo_p lo_source_p 0 1
vlo_n lo_source_n 0 1
rlo_p lo_source_p lo_gp 50
rlo_n lo_source_n lo_gn 50

* pair gate pulls for the off-share runs, open and noiseless at zero gain
* each returns its current to vb_rf, so that the other side keeps its bias
gpull_p g_p vb_rf g_p 0 0
gpull_n g_n vb_rf g_n 0 0

* test current into the load nodes for their impedance
iload out_n out_p dc 0 ac 0

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
op
let lo_mid = v(vb_lo)
alter vlo_p dc = lo_mid + alo
alter vlo_n dc = lo_mid - alo

* load drops with one side of the pair conducting at a time, the other side's gate pulled to vss;
* zif is held low here, because the servo would put its correction current into the off side's load
alter ezif gain = 0
alter gpull_n gain = 1
op
let side_1_drop_p_mv = 1e3 * (v(vdd) - v(out_p))
let side_1_drop_n_mv = 1e3 * (v(vdd) - v(out_n))
print side_1_drop_p_mv side_1_drop_n_mv
alter gpull_n gain = 0
alter gpull_p gain = 1
op
let side_2_drop_p_mv = 1e3 * (v(vdd) - v(out_p))
let side_2_drop_n_mv = 1e3 * (v(vdd) - v(out_n))
print side_2_drop_p_mv side_2_drop_n_mv
alter gpull_p gain = 0
alter ezif gain = zif_level

* static gain, source emf to load nodes
ac lin 1 915e6 915e6
let gain_load_915 = mag(v(out_p) - v(out_n))
print gain_load_915

* load-node impedance and follower gain
alter vrf acmag = 0
alter iload acmag = 1
ac lin 1 915e6 915e6
let zl_915 = mag(v(out_p) - v(out_n))
print zl_915
ac lin 1 10e6 10e6
let zl_10 = mag(v(out_p) - v(out_n))
let asf_10 = mag(v(if_p) - v(if_n)) / zl_10
print zl_10 asf_10
alter iload acmag = 0
alter vrf acmag = 1

* rf-side noise at the load nodes, 915 MHz
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vrf lin 1 915e6 915e6 1
wrdata noise_load.dat all

* follower noise at the if pins, 10 MHz
noise v(if_p, if_n) vrf lin 1 10e6 10e6 1
wrdata noise_if.dat all
.endc
.end
