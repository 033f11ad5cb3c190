load servo
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# met1 from a terminal to its track on met2
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# gate pad row of each unit, A (mp1, mp1c) and B (mp2, mp2c): the top pads meet sense_p, the bottom pads sense_n
set gate_side(A) 1
set gate_side(B) -1

# sense resistors side by side, sense ends at the top: Rsense_n left, Rsense_p right
set res_y 68.17
device res_high_po_0p35 1.24 $res_y 0 l 110 nx 2 viagl 100 viagr 100
set sense_y(1) 125.065
set sense_y(-1) 94.425
set cascode_sense_y(1) 90.735
set cascode_sense_y(-1) 75.095
via1 1.655 $sense_y(1)
stack 0.825 123.7
riser 0.825 123.7 $cascode_sense_y(-1)
riser 3.5 $sense_y(1) $cascode_sense_y(1)
foreach y [list $sense_y(1) $cascode_sense_y(1)] { via2 3.5 $y }
foreach y [list $sense_y(-1) $cascode_sense_y(-1)] { via2 0.825 $y }
track $sense_y(1) 1.5 85.2
track $sense_y(-1) 0.6 85.2
track $cascode_sense_y(1) 3.3 62.4
track $cascode_sense_y(-1) 0.6 62.4
via1 1.655 11.6
via1 0.825 12.8

# input pair: D A B B A D, units of 30/20 um on rings that coincide, two-finger dummies on vdd
set pair_y 109.745
set units {A 20.52 B 41.95 B 63.38 A 84.81}
foreach x {7.945 97.385} {
    device pfet_01v8_lvt $x $pair_y 0 w 30 l 1 nf 2 viagl 100 viagr 100
    foreach dy {15.205 -15.435 -0.5} {
        rect m1 [expr {$x - 1.8}] [expr {$pair_y + $dy}] [expr {$x + 1.8}] [expr {$pair_y + $dy + ($dy == -0.5 ? 1.0 : 0.23)}]
    }
}
set drain_y(A) $pair_y
set drain_y(B) [expr {$pair_y - 6}]
set common_y [expr {$pair_y + 6}]
foreach {unit x} $units {
    device pfet_01v8_lvt $x $pair_y 0 w 30 l 20 viagl 100 viagr 100
    via1 $x $sense_y($gate_side($unit))
    via1 [expr {$x - 10.145}] $common_y
    via1 [expr {$x + 10.145}] $drain_y($unit)
}
track $common_y 10.2 96.9
track $drain_y(A) 30.5 95.1
track $drain_y(B) 51.9 73.7

# self-cascodes: D A B B A D, ten fingers a unit, sources on the even strips
set cascode_y 82.915
foreach x {7.945 67.825} {
    device pfet_01v8_lvt $x $cascode_y 0 w 15 l 1 nf 2 viagl 100 viagr 100
    foreach dy {7.705 -7.935 -0.5} {
        rect m1 [expr {$x - 1.8}] [expr {$cascode_y + $dy}] [expr {$x + 1.8}] [expr {$cascode_y + $dy + ($dy == -0.5 ? 1.0 : 0.23)}]
    }
}
set source_y(A) [expr {$cascode_y + 4.5}]
set drain_y(A) [expr {$cascode_y + 1.5}]
set source_y(B) [expr {$cascode_y - 1.5}]
set drain_y(B) [expr {$cascode_y - 4.5}]
foreach {unit x} {A 16.825 B 30.865 B 44.905 A 58.945} {
    device pfet_01v8_lvt $x $cascode_y 0 w 15 l 1 nf 10 viagl 100 viagr 100
    foreach dy {7.705 -7.935} {
        rect m1 [expr {$x - 6.285}] [expr {$cascode_y + $dy}] [expr {$x + 6.285}] [expr {$cascode_y + $dy + 0.23}]
    }
    foreach dx {-3.225 3.225} {
        via1 [expr {$x + $dx}] $cascode_sense_y($gate_side($unit))
    }
    for {set i 0} {$i <= 10} {incr i} {
        via1 [expr {$x + ($i - 5) * 1.29}] [expr {$i % 2 ? $drain_y($unit) : $source_y($unit)}]
    }
}
track $source_y(A) 10.2 71.4
track $drain_y(A) 11.5 70.6
track $source_y(B) 24.2 73.0
track $drain_y(B) 25.5 72.2

# middle nodes up to the pair, mirror and integrator down
foreach {x low high} [list 71.2 $source_y(A) $pair_y 72.8 $source_y(B) [expr {$pair_y - 6}] 70.4 70.445 $drain_y(A)] {
    riser $x $low $high
    via2 $x $low
    via2 $x $high
}

# rings of the pair and the cascodes joined on vdd
foreach x {6.085 9.805} {
    rect m1 [expr {$x - 0.115}] 91.1 [expr {$x + 0.115}] 94.1
}

# mirror: D A B B A D, units of 8/20 um, sources to their ring, gates on the top pads
set mirror_y 66.17
set foot_y(A) [expr {$mirror_y + 1.5}]
set foot_y(B) [expr {$mirror_y - 1.5}]
foreach x {7.945 97.385} {
    device nfet_01v8 $x $mirror_y 0 w 8 l 1 nf 2 viagl 100 viagr 100
    foreach dy {4.16 -4.39 -0.5} {
        rect m1 [expr {$x - 1.8}] [expr {$mirror_y + $dy}] [expr {$x + 1.8}] [expr {$mirror_y + $dy + ($dy == -0.5 ? 1.0 : 0.23)}]
    }
}
foreach {unit x} $units {
    device nfet_01v8 $x $mirror_y 0 w 8 l 20 viagl 100 viagr 100
    via1 $x 70.445
    rect m1 [expr {$x - 10.75}] [expr {$mirror_y - 0.5}] [expr {$x - 10.1}] [expr {$mirror_y + 0.5}]
    via1 [expr {$x + 10.145}] $foot_y($unit)
}
track 70.445 7.7 85.0
track $foot_y(A) 6.4 95.1
track $foot_y(B) 10.0 73.7

# bias pmos: mpdiode, mpcascode and mpsource on one ring, mptail beside, gates up to bias_p
set low_y 76.5
foreach x {76.3 81.73 87.16 94.56} w {2 2 2 1.5} {
    device pfet_01v8_lvt $x $low_y 0 w $w l 4 botc 0 viagl 100 viagr 100
    rect m1 [expr {$x - 2.7}] [expr {$low_y - 0.4}] [expr {$x - 2.03}] [expr {$low_y}]
}
set pad [expr {$low_y + 1.14}]
rect m1 78.2 [expr {$low_y + 0.6}] 78.56 [expr {$pad + 0.115}]
foreach x {76.3 81.73 87.16} { stub $x $pad 79.3 }
stub 94.56 [expr {$pad - 0.25}] 79.3
track 79.3 76.1 94.8
rect m1 69.57 [expr {$low_y - 0.2}] 73.7 [expr {$low_y + 0.2}]
rect m1 89.76 [expr {$low_y - 0.2}] 91.99 [expr {$low_y + 0.2}]

# level shift, sources on the even strips. Fingers of 5 um would lower its vsg by 13 mv, lift the
# integrator's rest and cost 6 mv of correction range at ff_hot, so its fingers are 10 um.
set up_y 86.2
device pfet_01v8_lvt 80.0 $up_y 0 w 10 l 1 nf 4 botc 0 viagl 100 viagr 100
rect m1 77.585 [expr {$up_y + 5.025}] 82.415 [expr {$up_y + 5.255}]
via1 80.0 91.5
foreach x {77.42 80.0 82.58} { stub $x [expr {$up_y - 5.18}] 80.3 }
foreach x {78.71 81.29} { via1 $x 81.3 }
track 80.3 77.2 89.5
track 81.3 73.9 81.5
track 91.5 71.8 80.2
rect m1 69.57 [expr {$up_y - 0.2}] 76.9 [expr {$up_y + 0.2}]

# small nmos: gates up to the tracks above the row, strips down to the tracks below.
# With botc 0 the generator moves the diffusion 0.155 um down, the gate pads sit 0.12 um above it
# and the ring 0.57 um beyond the outer strips. A strip marked ring is a source tied to its ring,
# diode a drain tied to its gate, up a strip that rises to the mirror row.
set misc_y 49.5
set gate_net_y {cascode 59.9 shifted 59.2 common 58.5 vb_servo 57.8 zif_b 57.1 zif 56.4 vdd 55.7}
set strip_net_y {integrator 43.0 bias_p 42.2 tail 41.4 source_p 40.6 source_n 40.6 out_p 39.8 out_n 39.0 zif_b 38.2 vb_servo 37.4 vb_sf 36.6 vss 35.8}
foreach {x kind w l nf gate strips} {
    7.3 nfet_01v8 8 1 1 cascode {up up}
    10.9 nfet_01v8 8 1 1 cascode {up integrator}
    16.0 nfet_01v8 1 4 1 cascode {ring diode}
    21.1 nfet_01v8 0.42 1 1 zif_b {ring integrator}
    24.45 nfet_01v8 0.42 0.5 1 vb_servo {ring bias_p}
    27.55 nfet_01v8 9 0.5 1 vb_servo {ring tail}
    30.9 nfet_01v8_lvt 5 1 1 shifted {source_p out_p}
    38.625 nfet_01v8 5 1 2 common {source_n out_n source_n}
    42.445 nfet_01v8 1 0.15 1 zif_b {ring vb_servo}
    45.195 nfet_01v8 0.5 0.15 1 zif {ring zif_b}
    47.945 nfet_01v8 1 0.15 1 zif {vb_sf vb_servo}
} {
    device $kind $x $misc_y 0 w $w l $l nf $nf botc 0 viagl 100 viagr 100
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$misc_y - $w / 2.0 - 0.155}]
    set pad [expr {$misc_y + $w / 2.0 + 0.12}]
    set ring [expr {$x - $nf * $pitch / 2.0 - 0.57}]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {$x - ($nf - 1) * $pitch / 2.0 - $half}] [expr {$pad - 0.115}] [expr {$x + ($nf - 1) * $pitch / 2.0 + $half}] [expr {$pad + 0.115}]
    stub $x $pad [dict get $gate_net_y $gate]
    stub $ring [expr {$misc_y - $w / 2.0 - 0.515}] [dict get $strip_net_y vss]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
        set net [lindex $strips $i]
        if {$net eq "ring"} {
            rect m1 $ring [expr {$bottom + 0.05}] $sx [expr {$bottom + 0.37}]
        } elseif {$net eq "diode"} {
            rect m1 [expr {$sx - 0.3}] [expr {$bottom + $w - 0.3}] [expr {$sx + 0.115}] [expr {$pad + 0.115}]
        } elseif {$net ne "up"} {
            stub $sx $bottom [dict get $strip_net_y $net]
        }
    }
}

# mn3's source and drain and mn4's source up to the mirror row
foreach {x y} [list 6.655 $foot_y(A) 7.945 70.445 10.255 $foot_y(B)] {
    stack $x 49.345
    riser $x 49.345 $y
    via2 $x $y
}

# correction resistors side by side, tail ends joined at the top
device res_high_po_0p35 34.44 $misc_y 0 l 6 nx 2 viagl 100 viagr 100
rect m1 33.9 53.3 34.98 54.55
stack 34.44 53.9
riser 34.44 53.9 41.4
via2 34.44 41.4
stub 34.025 44.45 40.6
stub 34.855 44.45 40.6
stub 33.285 44.0 35.8

# pmos of the zif inverter and the pass gate on one ring, on vdd
foreach {x gate} {51.295 zif 52.875 zif_b} {
    device pfet_01v8 $x $misc_y 0 w 1 l 0.15 botc 0 viagl 100 viagr 100
    stub $x [expr {$misc_y + 0.64}] [dict get $gate_net_y $gate]
}
rect m1 50.505 49.0 51.075 49.32
stub 51.515 48.82 38.2
stub 52.655 48.82 36.6
stub 53.095 48.82 37.4
stub 50.505 50.6 55.7

# tracks of the small devices
foreach {y x1 x2} {
    59.9 7.1 84.1  59.2 30.7 89.5  58.5 38.4 96.9  57.8 24.25 41.3  57.1 20.9 53.1  56.4 0.0 51.5  55.7 50.3 66.2
    43.0 11.35 72.2  42.2 24.65 76.5  41.4 27.75 34.65  40.6 30.05 34.2  40.6 34.68 40.1  39.8 0.0 31.75
    39.0 0.0 38.85  38.2 45.2 51.7  37.4 40.9 53.3  36.6 0.0 52.85  35.8 0.0 47.4
} {
    track $y $x1 $x2
}
# vb_servo and zif_b from the gate tracks to the strip tracks, between devices
foreach {x high low} {41.07 57.8 37.4 49.5 57.1 38.2} {
    riser $x $high $low
    via2 $x $high
    via2 $x $low
}

# nets from the bias pmos and the level shift down to the channels
stack 83.875 76.32
riser 83.875 76.32 59.9
via2 83.875 59.9
stack 89.305 76.32
riser 89.305 80.3 59.2
via2 89.305 80.3
via2 89.305 59.2
stack 96.705 76.32
riser 96.705 115.745 58.5
via2 96.705 115.745
via2 96.705 58.5
via2 76.3 79.3
riser 76.3 79.3 42.2
via2 76.3 42.2
via2 74.095 81.3
riser 74.095 81.3 69.0
stack 74.095 69.0

# integrator: cascode drains, mn4, mnreset, the level shift's gate and c_i's top plates
riser 72.0 30.8 91.5
foreach y {78.415 43.0 91.5} { via2 72.0 $y }
via3 72.0 30.8

# vdd down to the small pmos
stack 65.965 75.0
riser 65.965 75.0 55.7
via2 65.965 55.7

# c_i: three units of 29 um, top plates joined on met4, bottom plates on met3 to vss
set cap_y 14.7
device cap_mim_m3_1 53.5 $cap_y 0 w 29 l 29 nx 3
foreach x {36.8 68.86} {
    rect m3 $x 0.0 [expr {$x + 1.34}] 29.4
}
foreach x {21.44 53.5 85.56} {
    rect m4 [expr {$x - 1.0}] 28.5 [expr {$x + 1.0}] 31.0
}
rect m4 20.44 30.6 86.56 31.0
riser 31.235 29.0 62.0
via2 31.235 35.8
stack 31.235 62.0
via1 2.395 35.8

# ports
rect m1 5.97 120.0 6.2 125.5
pin vdd m1 5.97 120.0 6.2 125.5 1
pin vss m2 0.0 35.65 0.6 35.95 2
pin if_p m2 1.495 11.44 1.815 11.76 3
pin if_n m2 0.665 12.64 0.985 12.96 4
pin out_p m2 0.0 39.65 0.6 39.95 5
pin out_n m2 0.0 38.85 0.6 39.15 6
pin vb_sf m2 0.0 36.45 0.6 36.75 7
pin zif m2 0.0 56.25 0.6 56.55 8

foreach {name x y} [list integrator 60.0 43.0 foot_n 40.0 $foot_y(B) common 50.0 $common_y shifted 60.0 59.2] {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m2
}

select top cell
file mkdir build/layout
gds write build/layout/servo.gds

quit -noprompt
