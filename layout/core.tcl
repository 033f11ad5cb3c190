load core
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

# rf pair: ten islands of 6 um fingers, D A B B A B A A B D, A = M1, B = M2
# each island has a dummy finger at each end, on vss with its outer strip
set pitch 7.5
set pair_units {D A B B A B A A B D}
set g_track(A) 4.3
set g_track(B) -4.3
set d_track(A) 2.2
set d_track(B) 1.2
set s_track(A) -1.2
set s_track(B) -2.2
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $pitch}]
    set unit [lindex $pair_units $k]
    device nfet_01v8 $x 0 0 w 6 l 0.15 nf 12
    if {$k < 9} {
        foreach y {3.7 -3.87} {
            rect li [expr {$x + 3.5}] $y [expr {$x + $pitch - 3.5}] [expr {$y + 0.17}]
        }
    }
    # end islands: every terminal and the ring on vss, strapped out to the core ring
    if {$unit eq "D"} {
        set side [expr {$k == 0 ? -1 : 1}]
        rect li [expr {$x + $side * 3.4}] -3.0 [expr {$x + $side * 4.1}] 3.0
        rect m1 [expr {$x + $side * 3.25}] -3.39 [expr {$x + $side * 4.15}] 3.39
        foreach y {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
            rect mcon [expr {$x + $side * 3.8}] [expr {$y - 0.085}] [expr {$x + $side * 3.97}] [expr {$y + 0.085}]
        }
        rect m1 [expr {$x - 3.55}] 3.16 [expr {$x + 3.55}] 3.39
        rect m1 [expr {$x - 3.55}] -3.39 [expr {$x + 3.55}] -3.16
        rect m1 [expr {$x - 3.55}] -0.2 [expr {$x + 3.55}] 0.2
        continue
    }
    # the outer strips belong to the dummy fingers and go to vss
    for {set i 1} {$i < 12} {incr i} {
        set sx [expr {$x - 2.88 + 0.48 * $i}]
        if {$i % 2 == 0} {
            via1 $sx $d_track($unit)
        } else {
            via1 $sx $s_track($unit)
        }
    }
    rect li [expr {$x - 3.5}] -0.4 [expr {$x - 2.9}] 0.4
    rect li [expr {$x + 2.9}] -0.4 [expr {$x + 3.5}] 0.4
    # dummy fingers 0 and 11, gates on the outer strips
    rect li [expr {$x - 2.965}] -3.36 [expr {$x - 2.725}] -3.02
    rect li [expr {$x + 2.725}] 3.02 [expr {$x + 2.965}] 3.36
    rect m1 [expr {$x - 2.785}] -3.49 [expr {$x - 2.495}] -3.16
    rect m1 [expr {$x + 2.495}] 3.16 [expr {$x + 2.785}] 3.49
    # gates: top pads out to the left, bottom pads out to the right
    rect m1 [expr {$x - 3.55}] 3.16 [expr {$x + 1.825}] 3.39
    rect m1 [expr {$x - 1.825}] -3.39 [expr {$x + 3.55}] -3.16
    set track $g_track($unit)
    set far [expr {$track > 0 ? 4.5 : -4.5}]
    rect m1 [expr {$x - 3.55}] [expr {min(3.16, $far)}] [expr {$x - 3.25}] [expr {max(3.39, $far)}]
    rect m1 [expr {$x + 3.25}] [expr {min(-3.39, $far)}] [expr {$x + 3.55}] [expr {max(-3.16, $far)}]
    via1 [expr {$x - 3.4}] $track
    via1 [expr {$x + 3.4}] $track
}
# gate tracks out to the cc trunks, then drain and source tracks
foreach y {4.3 -4.3} {
    rect m2 -31.3 [expr {$y - 0.2}] 31.3 [expr {$y + 0.2}]
}
foreach y {2.2 1.2 -1.2 -2.2} {
    rect m2 -29.6 [expr {$y - 0.2}] 29.6 [expr {$y + 0.2}]
}
# pair row ties to the core ring
rect m1 -40.5 -0.2 -37.5 0.2
rect m1 37.5 -0.2 40.5 0.2

# switching quad: one island a side, drains M3 M4 M4 M3 on a shared source
set quad_y 12.5
foreach {side x} {-1 -5.0 1 5.0} {
    device nfet_01v8_lvt $x $quad_y 0 w 10 l 0.35 nf 10
    set drains [expr {$side < 0 ? {2 15.8 4 14.8 6 14.8 8 15.8} : {2 14.8 4 15.8 6 15.8 8 14.8}}]
    for {set i 1} {$i < 10} {incr i} {
        set sx [expr {$x - 3.2 + 0.64 * $i}]
        if {[dict exists $drains $i]} {
            via1 $sx [dict get $drains $i]
        } else {
            via1 $sx [expr {$quad_y - 2.8}]
        }
    }
    # outer strips to the island's ring on vss
    rect li [expr {$x - 3.8}] [expr {$quad_y - 0.4}] [expr {$x - 3.15}] [expr {$quad_y + 0.4}]
    rect li [expr {$x + 3.15}] [expr {$quad_y - 0.4}] [expr {$x + 3.8}] [expr {$quad_y + 0.4}]
    rect m2 [expr {$x - 3.4}] [expr {$quad_y - 3.0}] [expr {$x + 3.4}] [expr {$quad_y - 2.6}]
    # pads left off a strap get area for met1.6
    for {set f 0} {$f < 10} {incr f} {
        set fx [expr {$x - 2.88 + 0.64 * $f}]
        if {$f < 3 || $f > 6} {
            rect m1 [expr {$fx - 0.155}] [expr {$quad_y - 5.49}] [expr {$fx + 0.155}] [expr {$quad_y - 5.16}]
        }
        if {$f == 0 || $f > 2 && $f < 7 || $f == 9} {
            rect m1 [expr {$fx - 0.155}] [expr {$quad_y + 5.16}] [expr {$fx + 0.155}] [expr {$quad_y + 5.49}]
        }
    }
    # dummy fingers 0 and 9, gates on the outer strips
    rect li [expr {$x - 3.285}] [expr {$quad_y - 5.36}] [expr {$x - 2.975}] [expr {$quad_y - 5.02}]
    rect li [expr {$x + 2.975}] [expr {$quad_y - 5.36}] [expr {$x + 3.285}] [expr {$quad_y - 5.02}]
    # lo_gp on the top pads of fingers 1 2 7 8, lo_gn on the bottom pads of fingers 3 to 6
    foreach centre {-1.92 1.92} {
        set cx [expr {$x + $centre}]
        rect m1 [expr {$cx - 0.475}] [expr {$quad_y + 5.16}] [expr {$cx + 0.475}] [expr {$quad_y + 5.39}]
        rect m1 [expr {$cx - 0.15}] [expr {$quad_y + 5.16}] [expr {$cx + 0.15}] [expr {$quad_y + 6.5}]
        via1 $cx [expr {$quad_y + 6.3}]
    }
    rect m1 [expr {$x - 1.115}] [expr {$quad_y - 5.39}] [expr {$x + 1.115}] [expr {$quad_y - 5.16}]
    rect m1 [expr {$x - 0.15}] [expr {$quad_y - 6.5}] [expr {$x + 0.15}] [expr {$quad_y - 5.16}]
    via1 $x [expr {$quad_y - 6.3}]
    # guard ring to the core ring
    set ring [expr {$x + $side * 3.72}]
    set tab [expr {$x + $side * 4.4}]
    rect li $ring [expr {$quad_y - 5.0}] $tab [expr {$quad_y + 5.0}]
    rect m1 [expr {$x + $side * 3.7}] [expr {$quad_y - 5.0}] [expr {$x + $side * 4.45}] [expr {$quad_y + 5.0}]
    foreach dy {-4.0 -2.0 0.0 2.0 4.0} {
        rect mcon [expr {$x + $side * 4.1}] [expr {$quad_y + $dy - 0.085}] [expr {$x + $side * 4.27}] [expr {$quad_y + $dy + 0.085}]
    }
    rect m1 $tab [expr {$quad_y - 0.2}] [expr {$side * 40.5}] [expr {$quad_y + 0.2}]
}
foreach y {15.8 14.8} {
    rect m2 -8.4 [expr {$y - 0.2}] 8.4 [expr {$y + 0.2}]
}
foreach y {18.8 6.2} {
    rect m2 -8.4 [expr {$y - 0.2}] 8.4 [expr {$y + 0.2}]
}

# common sources up to the quad, both links the same length
foreach {x low high} {-5.0 2.2 9.7 5.0 1.2 9.7} {
    rect m3 [expr {$x - 0.2}] 1.0 [expr {$x + 0.2}] 9.9
    via2 $x $low
    via2 $x $high
}

# loads: RL1 and RL2 side by side between dummies tied to vdd
set load_y 32.0
foreach x {-6.6 -2.2 2.2 6.6} {
    device res_high_po_2p85 $x $load_y 0 l 17.1 guard 0
}
rect m1 -20.0 40.5 20.0 42.6
foreach side {-1 1} {
    set x [expr {$side * 6.6}]
    rect m1 [expr {$side * 8.5}] 21.43 [expr {$side * 8.9}] 42.6
    rect m1 $x 21.43 [expr {$side * 8.9}] 23.475
}

# load nodes from the quad to the loads and the load capacitors, both links the same length
foreach {side x track} {-1 -2.2 15.8 1 2.2 14.8} {
    rect m3 [expr {$x - 0.2}] 14.6 [expr {$x + 0.2}] 42.5
    via2 $x $track
    stack $x 22.45
    via3 $x 42.3
    rect m4 [expr {$x - 0.2}] 42.1 [expr {$side * 3.8}] 42.5
    rect m4 [expr {$side * 3.6}] 42.1 [expr {$side * 4.0}] 44.6
}

# load capacitors, mirror images, bottom plates on vdd
set cap_y 52.5
device cap_mim_m3_1 -11.0 $cap_y 0 w 17 l 17
device cap_mim_m3_1 11.0 $cap_y h w 17 l 17
foreach side {-1 1} {
    set x [expr {$side * 17.5}]
    rect m3 [expr {$x - 1.5}] 41.35 [expr {$x + 1.5}] 44.0
    stack $x 41.55
}

# cross-coupling capacitors, mirror images: Cc2 (g_n to s1) left, Cc1 (g_p to s2) right, two units each.
# Bottom plates on the sources, top plates on the gates through trunks of the same length.
set coupling_x 13.3
set coupling_y -33.0
device cap_mim_m3_1 -$coupling_x $coupling_y 0 w 24.3 l 24.3 ny 2
device cap_mim_m3_1 $coupling_x $coupling_y h w 24.3 l 24.3 ny 2
foreach {side source_track gate_track} {-1 -1.2 -4.3 1 -2.2 4.3} {
    set x [expr {$side * $coupling_x}]
    rect m3 [expr {$x - 0.2}] -8.2 [expr {$x + 0.2}] -1.0
    via2 $x $source_track
    set trunk [expr {$side * 31.0}]
    rect m4 [expr {$side * 25.0}] -9.3 [expr {$trunk + $side * 0.2}] -8.7
    via3 $trunk -9.0
    rect m3 [expr {$trunk - 0.2}] -9.2 [expr {$trunk + 0.2}] 4.5
    via2 $trunk $gate_track
}

# degeneration beside Cc, mirror images: Rdeg above Cdeg, both from the source's bottom plate
set deg_x 34.0
device res_high_po_5p73 -$deg_x -16.0 0 l 1.7 guard 0
device res_high_po_5p73 $deg_x -16.0 0 l 1.7 guard 0
device cap_mim_m3_1 -$deg_x -30.0 0 w 11 l 11
device cap_mim_m3_1 $deg_x -30.0 h w 11 l 11
foreach side {-1 1} {
    stack [expr {$side * ($deg_x - 2.4)}] -14.15
    rect m3 [expr {$side * 26.0}] -14.35 [expr {$side * ($deg_x - 2.2)}] -13.95
    rect m1 [expr {$side * $deg_x}] -18.05 [expr {$side * 40.5}] -17.65
    rect m3 [expr {$side * 26.0}] -22.6 [expr {$side * 29.8}] -22.2
    via3 [expr {$side * 29.6}] -22.4
    rect m4 [expr {$side * 29.4}] -26.0 [expr {$side * 29.8}] -22.2
    rect m3 [expr {$side * 39.5}] -30.4 [expr {$side * 41.2}] -29.6
    stack [expr {$side * 41.0}] -30.0
}

# core guard ring on vss
set ring_x 41.5
set ring_y1 -62.0
set ring_y2 63.0
ring -$ring_x $ring_y1 $ring_x $ring_y2

# ports
pin vdd m1 -1.0 40.5 1.0 42.6 1
pin vss m1 -1.0 62.0 1.0 63.0 2
pin g_p m2 30.6 4.1 31.3 4.5 3
pin g_n m2 -31.3 -4.5 -30.6 -4.1 4
pin lo_gp m2 -8.4 18.6 -7.7 19.0 5
pin lo_gn m2 7.7 6.0 8.4 6.4 6
pin out_p m3 -2.4 41.0 -2.0 41.6 7
pin out_n m3 2.0 41.0 2.4 41.6 8

foreach {name x y} {d1 -6.0 2.2 d2 6.0 1.2 s1 -13.0 -1.2 s2 13.0 -2.2} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m2
}

select top cell
file mkdir build/layout
gds write build/layout/core.gds

quit -noprompt
