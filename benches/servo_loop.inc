.param vdd=1.8
.csparam alo=0.3

* supply
vsupply vdd 0 {vdd}

* the blocks of downmix without loin, as in the noise bench; the servo senses the if pins through the break
xbias vdd 0 en vb_rf vb_lo vb_sf bias
xrfin rf_p rf_n g_p g_n vb_rf match 0 rfin
xcore vdd 0 g_p g_n lo_gp lo_gn out_p out_n core
xbuf_p vdd 0 out_p if_p vb_sf sfbuf
xbuf_n vdd 0 out_n if_n vb_sf sfbuf
xservo vdd 0 sense_p sense_n out_p out_n vb_sf zif servo

* mode pins through 1 kohm, each at vss or the supply; zif is high here
.param en=1 match=0 zif=1
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* loop break at the servo's inputs, which are gates: the inductors close the loop at dc only,
* and the injection drives the inputs through capacitors that are shorts down to 0.1 mhz.
* The dc closure is straight, or crossed when the straight one latches: both hold the same
* balanced point, where if_p equals if_n, so a loop that feeds back positively still gets
* its loop gain and phase margin there.
.param crossed=0
estraight_p straight_p 0 if_p 0 {1-crossed}
ecrossed_p close_p straight_p if_n 0 {crossed}
estraight_n straight_n 0 if_n 0 {1-crossed}
ecrossed_n close_n straight_n if_p 0 {crossed}
lbreak_p close_p sense_p 1e12
lbreak_n close_n sense_n 1e12
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac 0.5 180
cinject_p inject_p sense_p 1
cinject_n inject_n sense_n 1

* dc test current into the load nodes, in opposite phase, for the correction range
iload out_n out_p dc 0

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
alter vlo_p dc = lo_mid + alo
alter vlo_n dc = lo_mid - alo
op
let latched_mv = 1e3 * abs(v(if_p) - v(if_n))
set crossed = 0
if latched_mv > 1
  set crossed = 1
  alter estraight_p gain = 0
  alter estraight_n gain = 0
  alter ecrossed_p gain = 1
  alter ecrossed_n gain = 1
  op
end
echo "crossed_closure = $crossed"
let supply_ua = -1e6 * i(vsupply)
let integrator_mv = 1e3 * v(xservo.integrator)
let foot_mv = 1e3 * v(xservo.foot_n)
let common_mv = 1e3 * v(xservo.common)
let shifted_mv = 1e3 * v(xservo.shifted)
print supply_ua integrator_mv foot_mv common_mv shifted_mv
ac dec 10 0.1m 1g
let loop_gain = -(v(if_p) - v(if_n)) / (v(sense_p) - v(sense_n))
wrdata servo_loop.dat loop_gain

* correction range: the if difference left with a dc current in the loads, the servo closed, then open
foreach current -24e-6 -22e-6 -20e-6 -18e-6 -16e-6 -14e-6 -12e-6 -10e-6 -8e-6 -6e-6 -4e-6 -2e-6 2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 18e-6 20e-6 22e-6 24e-6
  alter iload dc = $current
  op
  let residual = v(if_p) - v(if_n)
  echo "closed_point $current $&residual"
end
alter ezif gain = 0
foreach current -10e-6 10e-6
  alter iload dc = $current
  op
  let residual = v(if_p) - v(if_n)
  echo "open_point $current $&residual"
end
.endc
