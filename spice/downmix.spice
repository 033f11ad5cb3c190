* mobile-downmix top level

.subckt downmix vdd vss rf_p rf_n lo_p lo_n if_p if_n en match zif
xbias vdd vss en vb_rf vb_lo vb_sf bias
xrfin rf_p rf_n g_p g_n vb_rf match vss rfin
xloin lo_p lo_n lo_gp lo_gn vb_lo vss loin
xcore vdd vss g_p g_n lo_gp lo_gn out_p out_n core
xbuf_p vdd vss out_p if_p vb_sf sfbuf
xbuf_n vdd vss out_n if_n vb_sf sfbuf
xservo vdd vss if_p if_n out_p out_n vb_sf zif servo
.ends downmix
