.param vdd=1.8
.param frf=915e6 flo=905e6 tlo={1/flo} edge=80p
.param arf=4.472e-3 alo=0.3

* supply
vsupply vdd 0 {vdd}
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif downmix

* mode pins through 1 kohm, each at vss or the supply; rows set en, match and zif
.param en=1 match=0 zif=0
.csparam match_high={match}
een en_source 0 vdd 0 {en}
ren en_source en 1k
ematch match_source 0 vdd 0 {match}
rmatch match_source match 1k
ezif zif_source 0 vdd 0 {zif}
rzif zif_source zif 1k

* rf at -40 dBm available, 50 ohm a leg
vrf_p rf_source_p 0 sin(0 {arf} {frf})
vrf_n rf_source_n 0 sin(0 {-arf} {frf})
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
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 10p 300n 95n 10p
wrdata conversion_915.dat v(rf_p) v(rf_n) v(if_p) v(if_n)

* the same if from a 1.5 GHz rf, with match low only: the match-high rows take 915 MHz alone
if match_high = 0
  alterparam frf=1500e6
  alterparam flo=1490e6
  reset
  tran 10p 300n 95n 10p
  wrdata conversion_1500.dat v(rf_p) v(rf_n) v(if_p) v(if_n)
end
.endc
