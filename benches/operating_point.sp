mobile-downmix operating point: branch currents, pair-to-replica ratio, lo flat-top shift
.include ../spice/downmix.spice

.param vdd=1.8
.csparam alo=0.3

* supply
vsupply vdd 0 {vdd}

* the blocks of downmix, loin left out so that the quad gates can be held at the lo flat-top levels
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
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_source_p 0 1
vlo_n lo_source_n 0 1
rlo_p lo_source_p lo_gp 50
rlo_n lo_source_n lo_gn 50
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
* lo at its mid level
op
let lo_mid = v(vb_lo)
alter vlo_p dc = lo_mid
alter vlo_n dc = lo_mid
op
let supply_ua = -1e6 * i(vsupply)
let pair_ua = 1e6 * @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let pair_gm_ms = 1e3 * @m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let pair_gm_per_ma = pair_gm_ms / (1e-3 * pair_ua)
let pair_vgs_mv = 1e3 * (v(g_p) - v(xcore.s1))
let pair_vth_mv = 1e3 * @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vth]
let pair_vds_mv = 1e3 * (v(xcore.d1) - v(xcore.s1))
let quad_ua = 1e6 * @m.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let quad_vds_mv = 1e3 * (v(out_p) - v(xcore.d1))
let load_drop_mv = 1e3 * (v(vdd) - v(out_p))
let follower_ua = 1e6 * @m.xbuf_p.xmf.msky130_fd_pr__nfet_01v8[id]
let follower_out_mv = 1e3 * v(if_p)
let reference_ua = 1e6 * @m.xbias.xmna.msky130_fd_pr__nfet_01v8[id]
let k_device_ua = 1e6 * @m.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]
let reference_mv = 1e3 * v(xbias.vr)
let rf_replica_ua = 1e6 * @m.xbias.xmnrf.msky130_fd_pr__nfet_01v8[id]
let quad_replica_ua = 1e6 * @m.xbias.xmnq.msky130_fd_pr__nfet_01v8_lvt[id]
let sink_reference_ua = 1e6 * @m.xbias.xmnsf.msky130_fd_pr__nfet_01v8[id]
let startup_ua = 1e6 * @m.xbias.xms2.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_to_replica = pair_ua / rf_replica_ua
let vb_rf_mv = 1e3 * v(vb_rf)
let vb_lo_mv = 1e3 * v(vb_lo)
let vb_sf_mv = 1e3 * v(vb_sf)
let common_source_mv = 1e3 * v(xcore.d1)
print supply_ua pair_ua pair_gm_ms pair_gm_per_ma pair_vgs_mv pair_vth_mv pair_vds_mv quad_ua quad_vds_mv load_drop_mv
print follower_ua follower_out_mv reference_ua k_device_ua reference_mv rf_replica_ua quad_replica_ua sink_reference_ua startup_ua
print pair_to_replica vb_rf_mv vb_lo_mv vb_sf_mv common_source_mv
set common_mid = $&common_source_mv

* lo at its flat-top levels
let lo_mid = v(vb_lo)
alter vlo_p dc = lo_mid + alo
alter vlo_n dc = lo_mid - alo
op
let flat_top_shift_mv = 1e3 * v(xcore.d1) - $common_mid
let flat_top_quad_vds_mv = 1e3 * (v(out_p) - v(xcore.d1))
let flat_top_pair_vds_mv = 1e3 * (v(xcore.d1) - v(xcore.s1))
print flat_top_shift_mv flat_top_quad_vds_mv flat_top_pair_vds_mv
.endc
.end
