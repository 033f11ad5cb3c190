load bias
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

# tap strip, 1 um wide: diffusion contacts on one half, met1 contacts on the other
proc tap {x1 y1 x2 y2 {diffusion psd} {contact psc}} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.3}] [expr {$y1 + 0.55}] [expr {$x2 - 0.3}] [expr {$y2 - 0.15}]
        rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.15}] [expr {$x2 - 0.3}] [expr {$y2 - 0.6}]
    } else {
        rect $contact [expr {$x1 + 0.55}] [expr {$y1 + 0.3}] [expr {$x2 - 0.15}] [expr {$y2 - 0.3}]
        rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.3}] [expr {$x2 - 0.6}] [expr {$y2 - 0.3}]
    }
}

# met2 track along y, met3 trunk along x
proc track {x1 x2 y} { rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] }
proc trunk {x y1 y2} { rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }

# one switch at L = 0.15 um: source strip out to the left and along met1 to a rail at rail_y, a via on the
# drain strip, both gate pads widened for their area and a via on the top (gate_side 1) or bottom one
proc switch_device {kind x y w gate_side rail_y} {
    device $kind $x $y 0 w $w l 0.15 nf 1 guard 0
    set pad [expr {$w / 2.0 + ($kind eq "pfet_01v8" ? 0.205 : 0.16)}]
    foreach side {-1 1} {
        rect m1 [expr {$x - 0.25}] [expr {$y + $side * $pad}] [expr {$x + 0.25}] [expr {$y + $side * ($pad + 0.23)}]
    }
    via1 $x [expr {$y + $gate_side * ($pad + 0.26)}]
    rect m1 [expr {$x - 0.9}] [expr {$y - 0.15}] [expr {$x - 0.105}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.9}] [expr {min($y - 0.15, $rail_y)}] [expr {$x - 0.65}] [expr {max($y + 0.15, $rail_y)}]
    via1 [expr {$x + 0.22}] $y
}

set width 79.0
set height 91.6
ring 0 0 $width $height

# k pair: five rows of fifteen 10 um fingers at L = 1 um, d B B B B d d A d d B B B B d in each,
# A = MNa, B = MNb, d = dummy with its gate on vss; A's source changes side from row to row
set k_x 16.5
set pitch 1.29
proc finger {i} { global k_x pitch; expr {$k_x + ($i - 7) * $pitch} }
proc strip {j} { global k_x pitch; expr {$k_x + ($j - 7.5) * $pitch} }
tap 1.0 3.0 [expr {$k_x + 11.0}] 4.0
for {set k 0} {$k < 5} {incr k} {
    set y [expr {10.0 + 13.0 * $k}]
    device nfet_01v8 $k_x $y 0 w 10 l 1 nf 15 guard 0
    tap 1.0 [expr {$y + 6.0}] [expr {$k_x + 11.0}] [expr {$y + 7.0}]
    # vr and vp tracks
    foreach j {1 3 5 10 12 14} { via1 [strip $j] [expr {$y - 2.5}] }
    foreach j {2 4 11 13} { via1 [strip $j] [expr {$y + 2.5}] }
    track [strip 1] [strip 14] [expr {$y - 2.5}]
    track [strip 2] [strip 13] [expr {$y + 2.5}]
    # A: drain to the vn trunk, source across the dummy beside it to its strip on vss
    if {$k % 2 == 0} {
        lassign {8 7 6} drain source outer
    } else {
        lassign {7 8 9} drain source outer
    }
    via1 [strip $drain] $y
    track [strip $drain] $k_x $y
    rect m1 [expr {min([strip $source], [strip $outer]) - 0.115}] [expr {$y - 4.62}] [expr {max([strip $source], [strip $outer]) + 0.115}] [expr {$y - 4.38}]
    # dummy gates: bottom pads joined to their vss strips and down to the tap
    foreach {left right j} {0 0 0 5 6 6 8 9 9 14 14 15} {
        rect m1 [expr {min([finger $left] - 0.48, [strip $j] - 0.115)}] [expr {$y - 5.39}] [expr {max([finger $right] + 0.48, [strip $j] + 0.115)}] [expr {$y - 5.16}]
        rect m1 [expr {[strip $j] - 0.115}] [expr {$y - 6.2}] [expr {[strip $j] + 0.115}] [expr {$y - 4.9}]
    }
    # active gates: top pads on a vn track
    foreach {left right} {1 4 7 7 10 13} {
        rect m1 [expr {[finger $left] - 0.48}] [expr {$y + 5.16}] [expr {[finger $right] + 0.48}] [expr {$y + 5.39}]
    }
    foreach i {1 2 3 4 7 10 11 12 13} { via1 [finger $i] [expr {$y + 5.35}] }
    track [finger 1] [finger 13] [expr {$y + 5.35}]
    via2 [expr {$k_x - $pitch}] [expr {$y + 2.5}]
    via2 $k_x $y
    via2 $k_x [expr {$y + 5.35}]
    via2 [expr {$k_x + $pitch}] [expr {$y - 2.5}]
}
set rail_x [expr {$k_x + 11.5}]
tap [expr {$rail_x - 0.5}] 3.0 [expr {$rail_x + 0.5}] 69.0

# mirror: twenty 10 um fingers at L = 1 um on one diffusion, sources on vdd, gates on vp,
# d rf rf rf rf lo lo d B A A B d sf sf rf rf rf rf d, A = MPa, B = MPb, d = dummy with its gate on vdd
set p_y 82.0
proc pfinger {i} { global k_x pitch; expr {$k_x + ($i - 9.5) * $pitch} }
proc pstrip {j} { global k_x pitch; expr {$k_x + ($j - 10) * $pitch} }
device pfet_01v8_lvt $k_x $p_y 0 w 10 l 1 nf 20 guard 0
# vdd plate below: source strips and dummy gates
foreach j {0 1 3 5 7 9 11 13 15 17 19 20} { via1 [pstrip $j] [expr {$p_y - 3.6}] }
foreach i {7 12} { via1 [pfinger $i] [expr {$p_y - 5.4}] }
foreach {i j} {0 0 19 20} {
    rect m1 [expr {min([pfinger $i] - 0.48, [pstrip $j] - 0.115)}] [expr {$p_y - 5.435}] [expr {max([pfinger $i] + 0.48, [pstrip $j] + 0.115)}] [expr {$p_y - 5.205}]
    rect m1 [expr {[pstrip $j] - 0.115}] [expr {$p_y - 5.3}] [expr {[pstrip $j] + 0.115}] [expr {$p_y - 4.9}]
}
rect m2 2.6 [expr {$p_y - 5.6}] [expr {[pstrip 20] + 0.2}] [expr {$p_y - 3.3}]
# vp plate above: active gates and the drains of MPb
foreach {left right} {1 6 8 11 13 18} {
    rect m1 [expr {[pfinger $left] - 0.48}] [expr {$p_y + 5.205}] [expr {[pfinger $right] + 0.48}] [expr {$p_y + 5.435}]
}
foreach i {1 2 3 4 5 6 8 9 10 11 13 14 15 16 17 18} { via1 [pfinger $i] [expr {$p_y + 5.4}] }
foreach j {8 12} { via1 [pstrip $j] [expr {$p_y + 3.6}] }
rect m2 [expr {[pfinger 1] - 0.16}] [expr {$p_y + 5.2}] [expr {[pfinger 18] + 0.16}] [expr {$p_y + 5.6}]
rect m2 [expr {[pstrip 8] - 0.2}] [expr {$p_y + 3.3}] [expr {[pstrip 12] + 0.2}] [expr {$p_y + 5.6}]
# drains: rf on a track, lo, vn and sf straight down
foreach j {2 4 16 18} { via1 [pstrip $j] [expr {$p_y + 1.5}] }
track [pstrip 2] [pstrip 18] [expr {$p_y + 1.5}]
foreach j {6 10 14} { stack [pstrip $j] [expr {$p_y - 1.5}] }
via2 [pstrip 17] [expr {$p_y + 1.5}]
via2 [pstrip 9] [expr {$p_y + 4.2}]

# trunks of the k pair and the mirror, and the channel between them, one met2 track a net
set k_vp [pstrip 9]
set k_vn $k_x
set k_vr [expr {$k_x + $pitch}]
trunk [pstrip 6] [expr {$p_y - 1.5}] 70.0
trunk [pstrip 14] [expr {$p_y - 1.5}] 71.0
trunk [pstrip 17] [expr {$p_y + 1.5}] 72.0
trunk $k_vn [expr {$p_y - 1.5}] 7.5
trunk $k_vp [expr {$p_y + 4.2}] 12.5
trunk $k_vr 75.0 7.5
# trunks of the other devices
set x_vp 31.02
set x_en 31.8
set x_enb 33.02
set x_vn 35.02
set x_st 37.02
set x_rf 39.02
set x_lo 41.02
set x_sf 43.02
set x_sq 44.3
foreach {from to y} [list [pstrip 6] $x_lo 70.0 [pstrip 14] $x_sf 71.0 [pstrip 17] $x_rf 72.0 $k_vn $x_vn 73.0 $k_vp $x_vp 74.0] {
    via2 $from $y
    via2 $to $y
    track $from $to $y
}
via2 $k_vr 75.0

# inverter pull-down and the pull-downs of vn, st, vb_rf, vb_lo and vb_sf, sources to a tap below
set switch_y 66.0
set switch_rail [expr {$switch_y - 1.8}]
tap $rail_x [expr {$switch_rail - 1.0}] 44.0 $switch_rail
switch_device nfet_01v8 32.8 $switch_y 0.5 -1 $switch_rail
foreach x {34.8 36.8 38.8 40.8 42.8} {
    switch_device nfet_01v8 $x $switch_y 1 1 $switch_rail
}
foreach x [list $x_enb $x_vn $x_st $x_rf $x_lo $x_sf] { via2 $x $switch_y }
track $x_enb 42.8 [expr {$switch_y + 0.92}]
via2 $x_enb [expr {$switch_y + 0.92}]
track 32.8 $x_en [expr {$switch_y - 0.67}]
via2 $x_en [expr {$switch_y - 0.67}]

# start-up: MS1 from vp to vn with its gate on st, MS3 pulling st low
set ms1_y 59.0
device nfet_01v8 32.5 $ms1_y 0 w 1 l 1 nf 1 guard 0
via1 31.855 $ms1_y
via1 33.145 $ms1_y
track 31.855 $x_vp $ms1_y
track 33.145 $x_vn $ms1_y
via2 $x_vp $ms1_y
via2 $x_vn $ms1_y
via1 32.5 [expr {$ms1_y + 0.95}]
track 32.5 $x_st [expr {$ms1_y + 0.95}]
via2 $x_st [expr {$ms1_y + 0.95}]
set ms3_x 38.0
set ms3_y 53.0
device nfet_01v8 $ms3_x $ms3_y 0 w 10 l 1 nf 5 guard 0
foreach j {0 2 4} { via1 [expr {$ms3_x + ($j - 2.5) * $pitch}] [expr {$ms3_y - 2.5}] }
foreach j {1 3 5} { via1 [expr {$ms3_x + ($j - 2.5) * $pitch}] [expr {$ms3_y + 2.5}] }
track $rail_x [expr {$ms3_x + 1.5 * $pitch}] [expr {$ms3_y - 2.5}]
via1 $rail_x [expr {$ms3_y - 2.5}]
track [expr {$ms3_x - 1.5 * $pitch}] [expr {$ms3_x + 2.5 * $pitch}] [expr {$ms3_y + 2.5}]
via2 $x_st [expr {$ms3_y + 2.5}]
rect m1 [expr {$ms3_x - 2 * $pitch - 0.48}] [expr {$ms3_y + 5.16}] [expr {$ms3_x + 2 * $pitch + 0.48}] [expr {$ms3_y + 5.39}]
foreach i {0 1 2 3 4} { via1 [expr {$ms3_x + ($i - 2) * $pitch}] [expr {$ms3_y + 5.35}] }
track $x_vn [expr {$ms3_x + 2 * $pitch}] [expr {$ms3_y + 5.35}]
via2 $x_vn [expr {$ms3_y + 5.35}]

# quad replica: MNq on MNr2, whose source goes to Rq
set q_y 40.0
# one finger of a quad device, at the quad's length
set q_l 0.26
set q_drain [expr {33.5 + $q_l / 2 + 0.145}]
set q_source [expr {33.5 - $q_l / 2 - 0.145}]
device nfet_01v8_lvt 33.5 $q_y 0 w 10 l $q_l nf 1 guard 0
device nfet_01v8 31.0 $q_y 0 w 12 l 0.15 nf 1 guard 0
rect m1 33.3 [expr {$q_y - 5.39}] 33.7 [expr {$q_y - 5.16}]
rect m1 30.8 [expr {$q_y - 6.39}] 31.2 [expr {$q_y - 6.16}]
via1 $q_drain [expr {$q_y + 2.5}]
via1 33.5 [expr {$q_y + 5.45}]
foreach y [list [expr {$q_y + 2.5}] [expr {$q_y + 5.45}]] {
    track 33.5 $x_lo $y
    via2 $x_lo $y
}
via1 $q_source $q_y
via1 31.22 $q_y
track 31.22 $q_source $q_y
via1 31.0 [expr {$q_y + 6.45}]
rect m2 30.84 $q_y 31.16 [expr {$q_y + 6.45}]
via1 30.78 [expr {$q_y - 4.0}]
track 30.78 $x_sq [expr {$q_y - 4.0}]
via2 $x_sq [expr {$q_y - 4.0}]

# rf replica: MNrf, eight 6 um fingers whose gates are contacted at alternate ends, sources to Rrf
set rf_x 36.0
set rf_y 20.2
device nfet_01v8 $rf_x $rf_y 0 w 6 l 0.15 nf 8 guard 0
rect m1 [expr {$rf_x - 1.345}] [expr {$rf_y + 3.16}] [expr {$rf_x + 1.825}] [expr {$rf_y + 3.39}]
rect m1 [expr {$rf_x - 1.825}] [expr {$rf_y - 3.39}] [expr {$rf_x + 1.345}] [expr {$rf_y - 3.16}]
foreach {x y} [list [expr {$rf_x + 1.68}] [expr {$rf_y + 3.35}] [expr {$rf_x + 1.2}] [expr {$rf_y - 3.35}]] {
    via1 $x $y
    track $x $x_rf $y
    via2 $x_rf $y
}
foreach j {1 3 5 7} { via1 [expr {$rf_x + ($j - 4) * 0.48}] [expr {$rf_y + 1.2}] }
foreach j {0 2 4 6 8} { via1 [expr {$rf_x + ($j - 4) * 0.48}] [expr {$rf_y - 1.8}] }
track [expr {$rf_x - 1.44}] $x_rf [expr {$rf_y + 1.2}]
via2 $x_rf [expr {$rf_y + 1.2}]

# sink reference: MNsf, sized in one line, grows to the right from a fixed left edge
set sink {w 4 l 0.5 nf 1}
set sf_nf [dict get $sink nf]
set sf_x [expr {30.145 + $sf_nf * 0.395}]
set sf_y 8.0
device nfet_01v8 $sf_x $sf_y 0 {*}$sink guard 0
rect m1 [expr {$sf_x - ($sf_nf - 1) * 0.395 - 0.23}] [expr {$sf_y + 2.16}] [expr {$sf_x + ($sf_nf - 1) * 0.395 + 0.23}] [expr {$sf_y + 2.39}]
for {set j 0} {$j <= $sf_nf} {incr j} {
    set x [expr {$sf_x + ($j - $sf_nf / 2.0) * 0.79}]
    via1 $x [expr {$sf_y + ($j % 2 ? 1.0 : -1.0)}]
    if {$j < $sf_nf} { via1 [expr {$x + 0.395}] [expr {$sf_y + 2.45}] }
}
set last [expr {$sf_x + $sf_nf * 0.395}]
track $rail_x [expr {$last - ($sf_nf % 2) * 0.79}] [expr {$sf_y - 1.0}]
via1 $rail_x [expr {$sf_y - 1.0}]
track [expr {$sf_x - ($sf_nf - 2) * 0.395}] [expr {max($x_sf, $last)}] [expr {$sf_y + 1.0}]
track [expr {$sf_x - ($sf_nf - 1) * 0.395}] [expr {max($x_sf, $last)}] [expr {$sf_y + 2.45}]
via2 $x_sf [expr {$sf_y + 1.0}]
via2 $x_sf [expr {$sf_y + 2.45}]

trunk $x_vp $p_y $ms1_y
trunk $x_en [expr {$switch_y - 0.67}] 90.0
trunk $x_enb $switch_y $p_y
trunk $x_vn 73.0 [expr {$ms3_y + 5.35}]
trunk $x_st [expr {$p_y - 1.5}] [expr {$ms3_y + 2.5}]
trunk $x_rf 72.0 2.0
trunk $x_lo 70.0 2.0
trunk $x_sf 71.0 2.0
trunk $x_sq [expr {$q_y - 4.0}] 65.6

# resistors side by side, bottoms on the ring: dummy, Rrf, Rb, Rq, dummy
set res_y 2.5
foreach {kind x l} {5p73 47.865 13.3 5p73 55.095 13.3 2p85 60.885 68 5p73 66.675 60 5p73 73.905 60} {
    set half [expr {$l / 2.0 + 2.16}]
    device res_high_po_$kind $x [expr {$res_y + $half}] 0 l $l guard 0
    set w [expr {$kind eq "2p85" ? 1.0 : 2.0}]
    rect m1 [expr {$x - $w}] 0.5 [expr {$x + $w}] [expr {$res_y + 1.0}]
    set top($x) [expr {$res_y + 2 * $half - 1.05}]
}
# dummies: the left one's top down over its own body, the right one's top to the ring
stack 47.865 [expr {$res_y + 1.05}]
stack 47.865 [expr {$top(47.865) + 0.6}]
trunk 47.865 [expr {$res_y + 1.05}] [expr {$top(47.865) + 0.6}]
rect m1 73.905 [expr {$top(73.905) - 1.0}] [expr {$width - 0.5}] [expr {$top(73.905) + 1.0}]
# srf, vr and sq
track [expr {$rf_x - 1.92}] 55.095 [expr {$rf_y - 1.8}]
via1 55.095 [expr {$rf_y - 1.8}]
track $k_vr 60.885 75.0
rect m2 60.685 $top(60.885) 61.085 75.0
via1 60.885 $top(60.885)
via2 $x_sq 65.6
track $x_sq 66.675 65.6
via1 66.675 65.6

# supply band: nwell with an n-tap strip on vdd along its top
set band_y 76.0
set vdd_y 88.3
rect nwell 2.0 $band_y [expr {$width - 2.0}] [expr {$vdd_y + 1.3}]
tap 2.5 $vdd_y [expr {$width - 2.5}] [expr {$vdd_y + 1.0}] nsd nsc
rect m2 2.6 [expr {$p_y - 5.6}] 3.0 [expr {$vdd_y + 0.5}]
via1 2.8 [expr {$vdd_y + 0.5}]

# inverter and vp pull-up, sources up to the n-tap strip
switch_device pfet_01v8 30.8 $p_y 1 1 $vdd_y
switch_device pfet_01v8 32.8 $p_y 1 1 $vdd_y
via2 $x_vp $p_y
via2 $x_enb $p_y
track 30.8 32.8 [expr {$p_y + 0.965}]
via2 $x_en [expr {$p_y + 0.965}]

# start-up pull-up: MS2, 20 um long with its gate on vss
set ms2_x 46.0
device pfet_01v8_lvt $ms2_x $p_y 0 w 0.42 l 20 nf 1 guard 0
via1 [expr {$ms2_x - 10.145}] $p_y
via1 [expr {$ms2_x + 10.145}] $p_y
rect m2 [expr {$ms2_x + 9.985}] [expr {$p_y - 1.5}] [expr {$ms2_x + 10.305}] $p_y
track $x_st [expr {$ms2_x + 10.145}] [expr {$p_y - 1.5}]
via2 $x_st [expr {$p_y - 1.5}]
via1 $ms2_x [expr {$p_y + 0.53}]
rect m2 [expr {$ms2_x - 0.16}] [expr {$p_y + 0.53}] [expr {$ms2_x + 0.16}] [expr {$height - 0.5}]
via1 $ms2_x [expr {$height - 0.5}]
# MPstart feeds it and stops it in power-down
switch_device pfet_01v8 34.8 $p_y 1 -1 $vdd_y
track 34.8 $x_enb [expr {$p_y - 0.965}]
via2 $x_enb [expr {$p_y - 0.965}]
track 35.02 [expr {$ms2_x - 10.145}] $p_y

pin vdd m1 38.0 $vdd_y 40.0 [expr {$vdd_y + 1.0}] 1
pin vss m1 38.0 0.0 40.0 1.0 2
pin en m3 [expr {$x_en - 0.2}] 89.4 [expr {$x_en + 0.2}] 90.2 3
pin vb_rf m3 [expr {$x_rf - 0.2}] 1.8 [expr {$x_rf + 0.2}] 2.6 4
pin vb_lo m3 [expr {$x_lo - 0.2}] 1.8 [expr {$x_lo + 0.2}] 2.6 5
pin vb_sf m3 [expr {$x_sf - 0.2}] 1.8 [expr {$x_sf + 0.2}] 2.6 6

# inner nets that the startup bench probes
foreach {name x y} [list vr $k_vr 40.0 vn $k_vn 40.0 st $x_st 60.0] {
    area [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    label $name c m3
}

select top cell
file mkdir build/layout
gds write build/layout/bias.gds

quit -noprompt
