mobile-downmix compression: single tones of the whole circuit, read at the pair, the quad, the loads and the if pins
.include ../spice/downmix.spice

.param vdd=1.8
.param frf=915e6 flo=905e6 tlo={1/flo} edge=80p alo=0.3
.param amplitude=0
* device currents and saturation voltages need the core's schematic; currents=0 reads an extracted core by its nets
.param currents=1
.csparam currents={currents}

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* mode pins through 1 kohm, each at vss or the supply
.param en=1 match=0 zif=0
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* one rf tone, 50 ohm a leg
vrf_p rf_source_p 0 sin(0 {amplitude} {frf})
vrf_n rf_source_n 0 sin(0 {-amplitude} {frf})
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50

* lo trapezoid, 600 mV peak differential, starting at its mid level
vlo_p lo_source_p 0 pwl(0 0 {edge/2} {alo} {tlo/2-edge/2} {alo} {tlo/2+edge/2} {-alo} {tlo-edge/2} {-alo} {tlo+edge/2} {alo}) r={edge/2}
vlo_n lo_source_n 0 pwl(0 0 {edge/2} {-alo} {tlo/2-edge/2} {-alo} {tlo/2+edge/2} {alo} {tlo-edge/2} {alo} {tlo+edge/2} {-alo}) r={edge/2}
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* next stage
cif_p if_p 0 1p
cif_n if_n 0 1p

.control
set num_threads=1
* levels in dBm available from the 100 ohm source, after a run at rest; the window is 200 ns after 100 ns of settling
compose levels values (-30) (-25) (-20) (-17) (-15) (-13) (-11) (-9)
let count = length(levels)
let pin_mv = levels * 0
let pair_ms = levels * 0
let quad_ms = levels * 0
let load_gain = levels * 0
let if_gain = levels * 0
* loop counters live in the constants plot, which every analysis plot sees
setplot const
let k = -1
while k < count
  if k < 0
    let source = 0
    set tag = rest
  else
    let dbm = levels[k]
    let source = sqrt(800e-3 * 10^(dbm / 10)) / 2
    set tag = $&k
    echo level_dbm_$tag = $&dbm
  end
  alterparam amplitude = $&source
  reset
  * reset drops the saves
  save v(rf_p) v(rf_n) v(xdut.out_p) v(xdut.out_n) v(if_p) v(if_n) v(xdut.lo_gp) v(xdut.lo_gn)
  save v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.s1) v(xdut.xcore.s2)
  save @m.xdut.xbuf_p.xms.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf_n.xms.msky130_fd_pr__nfet_01v8[vdsat]
  if currents > 0
    save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
    save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
    save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
    save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  tran 5p 300n 95n 5p

  * headroom in mV on the simulator's own steps; a sample before 100 ns, or a quad device off its flat top, is lifted out of the minimum
  let settling = 10 * (time lt 100e-9)
  let gate = v(xdut.lo_gp) - v(xdut.lo_gn)
  let off_p = 10 * (gate lt 0.9 * vecmax(gate)) + settling
  let off_n = 10 * (gate gt 0.9 * vecmin(gate)) + settling
  let pair_1 = v(xdut.xcore.d1) - v(xdut.xcore.s1) + settling
  let pair_2 = v(xdut.xcore.d2) - v(xdut.xcore.s2) + settling
  let pair_vds_mv = 1e3 * vecmin((pair_1 + pair_2 - abs(pair_1 - pair_2)) / 2)
  let quad_3 = v(xdut.out_p) - v(xdut.xcore.d1) + off_p
  let quad_4 = v(xdut.out_n) - v(xdut.xcore.d1) + off_n
  let quad_5 = v(xdut.out_p) - v(xdut.xcore.d2) + off_n
  let quad_6 = v(xdut.out_n) - v(xdut.xcore.d2) + off_p
  let a = (quad_3 + quad_4 - abs(quad_3 - quad_4)) / 2
  let b = (quad_5 + quad_6 - abs(quad_5 - quad_6)) / 2
  let quad_vds_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
  let a = v(if_p) + settling
  let b = v(if_n) + settling
  let sink_vds_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
  let a = a - @m.xdut.xbuf_p.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let b = b - @m.xdut.xbuf_n.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_margin_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
  let a = v(xdut.out_p) + settling
  let b = v(xdut.out_n) + settling
  let load_low_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
  echo pair_vds_mv_$tag = $&pair_vds_mv
  echo quad_vds_mv_$tag = $&quad_vds_mv
  echo sink_vds_mv_$tag = $&sink_vds_mv
  echo sink_margin_mv_$tag = $&sink_margin_mv
  echo load_low_mv_$tag = $&load_low_mv

  * margins above the saturation voltage
  if currents > 0
    let a = pair_1 - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
    let b = pair_2 - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
    let pair_margin_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
    let quad_3 = quad_3 - @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let quad_4 = quad_4 - @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let quad_5 = quad_5 - @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let quad_6 = quad_6 - @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let a = (quad_3 + quad_4 - abs(quad_3 - quad_4)) / 2
    let b = (quad_5 + quad_6 - abs(quad_5 - quad_6)) / 2
    let quad_margin_mv = 1e3 * vecmin((a + b - abs(a - b)) / 2)
    echo pair_margin_mv_$tag = $&pair_margin_mv
    echo quad_margin_mv_$tag = $&quad_margin_mv
  end

  * levels at rest on the flat top of lo_gp: the quad's gate, its common source d1 and its drain out_p
  if k < 0
    let on = off_p lt 5
    let gate_level = v(xdut.lo_gp) * on
    let source_level = v(xdut.xcore.d1) * on
    let drain_level = v(xdut.out_p) * on
    linearize on gate_level source_level drain_level
    let lo_gate_mv = 1e3 * mean(gate_level) / mean(on)
    let common_source_mv = 1e3 * mean(source_level) / mean(on)
    let load_mv = 1e3 * mean(drain_level) / mean(on)
    echo lo_gate_mv_rest = $&lo_gate_mv
    echo common_source_mv_rest = $&common_source_mv
    echo load_mv_rest = $&load_mv
  end

  * tones over whole periods of 915 and 10 MHz from 100 to 300 ns, 40000 steps of 5 ps
  if k ge 0
    let pin = v(rf_p) - v(rf_n)
    let load = v(xdut.out_p) - v(xdut.out_n)
    let output = v(if_p) - v(if_n)
    if currents > 0
      let pair = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
      let quad_p = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8_lvt[id]
      let quad_n = @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
      let quad = quad_p - quad_n
    else
      * stand-ins, never printed
      let pair = pin
      let quad = load
    end
    linearize pin pair quad load output
    let first = length(time) - 40001
    let last = length(time) - 2
    let t = time[first, last]
    let rf_cos = cos(2 * pi * 915e6 * t)
    let rf_sin = sin(2 * pi * 915e6 * t)
    let if_cos = cos(2 * pi * 10e6 * t)
    let if_sin = sin(2 * pi * 10e6 * t)
    let x = pin[first, last]
    let pin_amplitude = 2 * sqrt(mean(x * rf_cos)^2 + mean(x * rf_sin)^2)
    let x = pair[first, last]
    let pair_amplitude = 2 * sqrt(mean(x * rf_cos)^2 + mean(x * rf_sin)^2)
    let x = quad[first, last]
    let quad_amplitude = 2 * sqrt(mean(x * if_cos)^2 + mean(x * if_sin)^2)
    let x = load[first, last]
    let load_amplitude = 2 * sqrt(mean(x * if_cos)^2 + mean(x * if_sin)^2)
    let x = output[first, last]
    let if_amplitude = 2 * sqrt(mean(x * if_cos)^2 + mean(x * if_sin)^2)
    let pin_level_mv = 1e3 * pin_amplitude
    echo pin_mv_$tag = $&pin_level_mv
    * the plot changes below, so the values move as text
    set pin_level = $&pin_level_mv
    set pair_level = "$&pair_amplitude / $&pin_amplitude"
    set quad_level = "$&quad_amplitude / $&pin_amplitude"
    set load_level = "$&load_amplitude / $&pin_amplitude"
    set if_level = "$&if_amplitude / $&pin_amplitude"
    setplot const
    let pin_mv[k] = $pin_level
    let pair_ms[k] = 1e3 * $pair_level
    let quad_ms[k] = 1e3 * $quad_level
    let load_gain[k] = $load_level
    let if_gain[k] = $if_level
  end
  setplot const
  let k = k + 1
end

* gain at the lowest level, and compression of each node from it in dB
setplot const
let pair_db = 20 * log10(pair_ms / pair_ms[0])
let quad_db = 20 * log10(quad_ms / quad_ms[0])
let load_db = 20 * log10(load_gain / load_gain[0])
let if_db = 20 * log10(if_gain / if_gain[0])
let load_gain_db = 20 * log10(load_gain[0])
let if_gain_db = 20 * log10(if_gain[0])
let pair_gain_ms = pair_ms[0]
let quad_gain_ms = quad_ms[0]
echo load_gain_db = $&load_gain_db
echo if_gain_db = $&if_gain_db
if currents > 0
  echo pair_gain_ms = $&pair_gain_ms
  echo quad_gain_ms = $&quad_gain_ms
end
let k = 0
while k < count
  let a = load_db[k]
  let b = if_db[k]
  echo load_compression_db_$&k = $&a
  echo if_compression_db_$&k = $&b
  if currents > 0
    let a = pair_db[k]
    let b = quad_db[k]
    echo pair_compression_db_$&k = $&a
    echo quad_compression_db_$&k = $&b
  end
  let k = k + 1
end

* a3/a1 at the pins, per square volt, from the three lowest levels: g = g0 (1 + 3/4 a3/a1 A^2)
let square = (1e-3 * pin_mv[0, 2])^2
let mean_square = mean(square)
let spread = mean((square - mean_square)^2)
let gain = pair_ms[0, 2]
let slope = mean((square - mean_square) * (gain - mean(gain))) / spread
let pair_a3_a1 = slope / (0.75 * (mean(gain) - slope * mean_square))
let gain = quad_ms[0, 2]
let slope = mean((square - mean_square) * (gain - mean(gain))) / spread
let quad_a3_a1 = slope / (0.75 * (mean(gain) - slope * mean_square))
let gain = load_gain[0, 2]
let slope = mean((square - mean_square) * (gain - mean(gain))) / spread
let load_a3_a1 = slope / (0.75 * (mean(gain) - slope * mean_square))
let gain = if_gain[0, 2]
let slope = mean((square - mean_square) * (gain - mean(gain))) / spread
let if_a3_a1 = slope / (0.75 * (mean(gain) - slope * mean_square))
echo load_a3_a1 = $&load_a3_a1
echo if_a3_a1 = $&if_a3_a1
let follower_own_a3_a1 = if_a3_a1 - load_a3_a1
echo follower_own_a3_a1 = $&follower_own_a3_a1
* each stage's own share, while the compression is small
if currents > 0
  let quad_own_a3_a1 = quad_a3_a1 - pair_a3_a1
  let load_own_a3_a1 = load_a3_a1 - quad_a3_a1
  echo pair_a3_a1 = $&pair_a3_a1
  echo quad_a3_a1 = $&quad_a3_a1
  echo quad_own_a3_a1 = $&quad_own_a3_a1
  echo load_own_a3_a1 = $&load_own_a3_a1
end

* input level of 1 dB compression at each node, interpolated in dBm; none where a node stays within 1 dB
if currents > 0
  let k = 1
  while k < count
    if pair_db[k] < -1
      let pair_p1db_dbm = levels[k - 1] + (levels[k] - levels[k - 1]) * (-1 - pair_db[k - 1]) / (pair_db[k] - pair_db[k - 1])
      echo pair_p1db_dbm = $&pair_p1db_dbm
      let k = count
    end
    let k = k + 1
  end
  let k = 1
  while k < count
    if quad_db[k] < -1
      let quad_p1db_dbm = levels[k - 1] + (levels[k] - levels[k - 1]) * (-1 - quad_db[k - 1]) / (quad_db[k] - quad_db[k - 1])
      echo quad_p1db_dbm = $&quad_p1db_dbm
      let k = count
    end
    let k = k + 1
  end
end
let k = 1
while k < count
  if load_db[k] < -1
    let load_p1db_dbm = levels[k - 1] + (levels[k] - levels[k - 1]) * (-1 - load_db[k - 1]) / (load_db[k] - load_db[k - 1])
    echo load_p1db_dbm = $&load_p1db_dbm
    let k = count
  end
  let k = k + 1
end
let k = 1
while k < count
  if if_db[k] < -1
    let if_p1db_dbm = levels[k - 1] + (levels[k] - levels[k - 1]) * (-1 - if_db[k - 1]) / (if_db[k] - if_db[k - 1])
    echo if_p1db_dbm = $&if_p1db_dbm
    let k = count
  end
  let k = k + 1
end
.endc
.end
