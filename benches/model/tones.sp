mobile-downmix model bench: conversion, single-tone and two-tone runs of the whole circuit
.include ../../spice/downmix.spice

.param vdd=1.8
.param f_1=915e6 f_2=920e6 flo=905e6 tlo={1/flo} edge=80p alo=0.3
.param amplitude_1=0 amplitude_2=0
* levels in dBm available from the 100 ohm source, each tone; the model command sets them
.param conversion_run=1 single_first=-30 single_step=5 single_count=4 pair_first=-30 pair_count=0 pair_settle=0
.csparam conversion_run={conversion_run}
.csparam single_first={single_first} single_step={single_step} single_count={single_count}
.csparam pair_first={pair_first} pair_count={pair_count} pair_settle={pair_settle}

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

* two rf tones, 50 ohm a leg
vrf_1p rf_source_p 0 sin(0 {amplitude_1} {f_1})
vrf_2p rf_2p rf_source_p sin(0 {amplitude_2} {f_2})
vrf_1n rf_source_n 0 sin(0 {-amplitude_1} {f_1})
vrf_2n rf_2n rf_source_n sin(0 {-amplitude_2} {f_2})
rrf_p rf_2p rf_p 50
rrf_n rf_2n rf_n 50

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
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* conversion run at -40 dBm, as in the conversion bench
if conversion_run > 0
  alterparam amplitude_1 = 4.472136e-3
  alterparam amplitude_2 = 0
  reset
  tran 10p 300n 95n 10p
  wrdata conversion.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
end

* single tones, each level 200 ns after 100 ns of settling
* loop counters live in the constants plot, which every analysis plot sees
setplot const
let k = 0
while k < single_count
  let dbm = single_first + k * single_step
  let amplitude = sqrt(800e-3 * 10^(dbm / 10)) / 2
  alterparam amplitude_1 = $&amplitude
  alterparam amplitude_2 = 0
  reset
  tran 10p 300n 95n 10p
  wrdata single_{$&k}.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
  setplot const
  let k = k + 1
end

* two tones 5 dB apart, 400 ns windows for the hann weighting after 100 ns and any further settling
setplot const
let pair_stop = 500e-9 + pair_settle
let pair_keep = 95e-9 + pair_settle
let k = 0
while k < pair_count
  let dbm = pair_first + k * 5
  let amplitude = sqrt(800e-3 * 10^(dbm / 10)) / 2
  alterparam amplitude_1 = $&amplitude
  alterparam amplitude_2 = $&amplitude
  reset
  tran 10p $&pair_stop $&pair_keep 10p
  wrdata pair_{$&k}.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
  setplot const
  let k = k + 1
end
.endc
.end
