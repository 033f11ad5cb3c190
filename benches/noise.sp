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

* quad gates at the lo flat-top levels through the 50 ohm legs, set after the first op;
* the baseband terms drive them differentially from vdiff_p and vdiff_n, in common from vlo_common
vlo_common lo_common 0 dc 0 ac 0
vlo_p lo_source_p lo_common 1
vlo_n lo_source_n lo_common 1
vdiff_p lo_feed_p lo_source_p dc 0 ac 0
vdiff_n lo_source_n lo_feed_n dc 0 ac 0
rlo_p lo_feed_p lo_gp 50
rlo_n lo_feed_n lo_gn 50

* pair gate pulls for the off-share runs, open and noiseless at zero gain
* each returns its current to vb_rf, so that the other side keeps its bias
gpull_p g_p vb_rf g_p 0 0
gpull_n g_n vb_rf g_n 0 0

* test current into the load nodes for their impedance
iload out_n out_p dc 0 ac 0

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

* lo path to the quad gates for their slope: loin from 50 ohm legs, loaded by the gates' capacitance once measured
xloin_probe probe_p probe_n probe_gp probe_gn vb_lo 0 loin
vprobe_p probe_source_p 0 dc 0 ac 0
vprobe_n 0 probe_source_n dc 0 ac 0
rprobe_p probe_source_p probe_p 50
rprobe_n probe_source_n probe_n 50
cprobe_p probe_gp 0 100f
cprobe_n probe_gn 0 100f

* one switching pair of the quad as drawn, balanced at the lo's mid level, for its gate-referred noise;
* the drain currents reach the noise output through noiseless current-controlled sources
xreplica_p replica_drain_p replica_gate_p replica_common 0 sky130_fd_pr__nfet_01v8_lvt L=0.26 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xreplica_n replica_drain_n replica_gate_n replica_common 0 sky130_fd_pr__nfet_01v8_lvt L=0.26 W=40 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vreplica_gate replica_gate_p replica_gate_n dc 0 ac 0
vreplica_bias replica_gate_n 0 1
ireplica replica_common 0 200u
vreplica_p replica_drain_p 0 1.4
vreplica_n replica_drain_n 0 1.4
hreplica_p replica_out_p 0 vreplica_p 1
hreplica_n replica_out_n 0 vreplica_n 1

.control
set num_threads=1
op
let lo_mid = v(vb_lo)
* kept as a variable, which later plots see
set lo_mid_level = $&lo_mid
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

* baseband terms at 1 MHz, the quad balanced at the lo's mid level, where both devices of each switching
* pair have gain and the rf pair's noise reaches the loads in common mode
alter vlo_p dc = $lo_mid_level
alter vlo_n dc = $lo_mid_level
op
let out_level = (v(out_p) + v(out_n)) / 2
set out_level = $&out_level
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
alter vrf acmag = 0
alter iload acmag = 1
ac lin 1 1e6 1e6
let zl_1m = mag(v(out_p) - v(out_n))
let asf_1m = mag(v(if_p) - v(if_n)) / zl_1m
print zl_1m asf_1m
set zl_1m = $&zl_1m
alter iload acmag = 0

* capacitance at one quad gate, differential drive
alter vdiff_p acmag = 0.5
alter vdiff_n acmag = 0.5
ac lin 1 905e6 905e6
let gate_admittance = (v(lo_feed_p) - v(lo_gp)) / 50 / v(lo_gp)
let gate_ff = 1e15 * imag(gate_admittance) / (2 * pi * 905e6)
print gate_ff
set gate_farad = $&gate_ff
alter vdiff_p acmag = 0
alter vdiff_n acmag = 0

* the common sources following the gates, common drive, for the capacitance there
alter vlo_common acmag = 1
ac lin 1 905e6 905e6
let follow = v(xcore.d1) / v(lo_gp)
let follow_real = real(follow)
let follow_imag = imag(follow)
print follow_real follow_imag
alter vlo_common acmag = 0

* lo path gain from the source emf to the gates at 905 MHz
alter cprobe_p = $gate_farad * 1e-15
alter cprobe_n = $gate_farad * 1e-15
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
ac lin 1 905e6 905e6
let lo_gain_905 = mag(v(probe_gp) - v(probe_gn))
print lo_gain_905
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0

* noise at the if pins, 1 MHz, quad balanced
alter vrf acmag = 1
noise v(if_p, if_n) vrf lin 1 1e6 1e6 1
wrdata noise_1m.dat all

* the replica pair at a quad device's current and the loads' level, its noise referred to its gates
* a quad device carries half its side's load drop over the single-ended load, which is zl_1m / 2
let replica_amp = 2 * ($vdd_level - $out_level) / $zl_1m
alter ireplica dc = replica_amp
alter vreplica_p dc = $out_level
alter vreplica_n dc = $out_level
alter vreplica_bias dc = $lo_mid_level
op
let replica_ua = 1e6 * @m.xreplica_p.msky130_fd_pr__nfet_01v8_lvt[id]
let replica_gm_ms = 1e3 * @m.xreplica_p.msky130_fd_pr__nfet_01v8_lvt[gm]
print replica_ua replica_gm_ms
alter vreplica_gate acmag = 1
noise v(replica_out_p, replica_out_n) vreplica_gate lin 1 1e6 1e6 1
wrdata noise_replica.dat inoise_spectrum onoise_spectrum
.endc
.end
