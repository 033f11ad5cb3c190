load termination
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

# met1 to met4, with met3 enough for its least area
proc tower {x y} {
    stack $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
}

# p half at x < 0, n half its mirror image
set sides {-1 1}

# termination, a cell of its own that the match bench also loads alone
# row: dummy, six units a side, dummy; the pins on the upper ends, at y -32.75 for any unit length
set unit_length 3.75
set pitch 6.8
set pad [expr {$unit_length / 2 + 1.0}]
set row_y [expr {-32.75 - $pad}]
set lower [expr {$row_y - $pad}]
foreach side $sides {
    for {set k 0} {$k < 7} {incr k} {
        device res_high_po_5p73 [expr {$side * (3.4 + $pitch * $k)}] $row_y 0 l $unit_length guard 0
    }
    for {set k 0} {$k < 6} {incr k} {
        tower [expr {$side * (3.4 + $pitch * $k)}] -32.75
    }
    rect m1 [expr {$side * 0.555}] -33.05 [expr {$side * 40.245}] -32.45
    rect m4 [expr {$side * 1.0}] -33.5 [expr {$side * 40.245}] -32.0
    # lower ends, term_p or term_n
    rect m1 [expr {$side * 0.555}] [expr {$lower - 0.3}] [expr {$side * 40.245}] [expr {$lower + 0.3}]
    # outer dummy on vss
    set x [expr {$side * 44.2}]
    rect m1 [expr {$x - 0.25}] -56.0 [expr {$x + 0.25}] [expr {$row_y + $pad}]
}

# switch: 11 fingers of 10 um under the rows' inner ends; odd strips term_p, even strips term_n.
# The strips are li alone, tapped by three met2 tracks a side across the device: met1 strips the
# whole finger long add 9 fF between term_p and term_n, which each pin sees twice over with match low.
set switch_y -47.0
device nfet_01v8_lvt 0 $switch_y 0 w 10 l 0.15 nf 11 viasrc 0 viadrn 0
foreach side $sides {
    foreach dy {4.0 0.8 -2.4} {
        set track [expr {$switch_y - $side * $dy}]
        for {set k [expr {$side < 0 ? 1 : 0}]} {$k < 12} {incr k 2} {
            set x [expr {-2.64 + 0.48 * $k}]
            rect mcon [expr {$x - 0.085}] [expr {$track - 0.085}] [expr {$x + 0.085}] [expr {$track + 0.085}]
            via1 $x $track
        }
        rect m2 [expr {-$side * 2.8}] [expr {$track - 0.2}] [expr {$side * 3.6}] [expr {$track + 0.2}]
    }
    via1 [expr {$side * 3.4}] $lower
    rect m2 [expr {$side * 3.2}] [expr {$switch_y + ($side < 0 ? -2.6 : -4.2)}] [expr {$side * 3.6}] $lower
}
# gate pads of both ends in one loop, out to match
rect m1 -3.85 [expr {$switch_y + 5.16}] 3.85 [expr {$switch_y + 5.39}]
rect m1 -3.85 [expr {$switch_y - 5.39}] 3.85 [expr {$switch_y - 5.16}]
rect m1 -3.85 [expr {$switch_y - 5.39}] -3.55 [expr {$switch_y + 5.39}]
rect m1 3.55 [expr {$switch_y - 5.39}] 3.85 [expr {$switch_y + 5.39}]
rect m1 -3.85 -54.8 -3.55 [expr {$switch_y - 5.39}]
via1 -3.7 -54.5
# the switch's ring and the dummies on one vss rail
rect mcon -2.5 [expr {$switch_y - 5.87}] 2.5 [expr {$switch_y - 5.7}]
rect m1 -2.5 [expr {$switch_y - 5.93}] 2.5 [expr {$switch_y - 5.64}]
rect m1 -1.0 -56.0 1.0 [expr {$switch_y - 5.64}]
rect m1 -44.45 -56.0 44.45 -55.0

pin rf_p m4 -2.0 -33.5 -1.0 -32.0 1
pin rf_n m4 1.0 -33.5 2.0 -32.0 2
pin match m2 -3.86 -54.66 -3.54 -54.34 3
pin vss m1 -1.0 -56.0 1.0 -55.0 4

load rfin
box 0 0 0 0
getcell termination child 0 0 parent 0 0

# input capacitors, 2 x 2 units of 29.5 um, mirror images.
# The generator joins the units of a column only: bottom plates by a strip at x -0.86 and 31.7,
# top plates by a tab at x -17.01 and 15.55 (its own coordinates), each reaching the cell's edges at y +-31.1.
# Bottom plates on the gates, whose substrate capacitance costs S11 less there than on the pins.
set cap_x 37.5
foreach side $sides {
    device cap_mim_m3_1 [expr {$side * $cap_x}] 0 [expr {$side < 0 ? 0 : "h"}] w 29.5 l 29.5 nx 2 ny 2
    foreach {local y1 y2} {-0.86 31.1 33.5 31.7 31.1 33.5 -17.01 -33.5 -31.1 15.55 -33.5 -31.1} {
        set x [expr {$side * ($cap_x - $local)}]
        rect m4 [expr {$x - 0.26}] $y1 [expr {$x + 0.26}] $y2
    }
    # gate bar to the bias resistor, pin bar over the termination's
    rect m4 [expr {$side * 1.0}] 32.0 [expr {$side * ($cap_x + 1.12)}] 33.5
    rect m4 [expr {$side * 1.0}] -33.5 [expr {$side * ($cap_x + 17.27)}] -32.0
}

# gate bias resistors: dummy, Rb_p, Rb_n, dummy
set bias_y 18.5
foreach side $sides {
    foreach x {1.0 3.0} {
        device res_high_po_0p69 [expr {$side * $x}] $bias_y 0 l 20 guard 0
    }
    set x [expr {$side * 1.0}]
    tower $x [expr {$bias_y + 11.0}]
    rect m4 [expr {$x - 0.25}] [expr {$bias_y + 10.8}] [expr {$x + 0.25}] 33.5
    # dummy on vss, up to the ring
    set x [expr {$side * 3.0}]
    rect m1 [expr {$x - 0.295}] [expr {$bias_y - 12.05}] [expr {$x + 0.295}] 35.0
}
# vb_rf from the lower ends up to its pin
rect m1 -1.295 [expr {$bias_y - 11.3}] 1.295 [expr {$bias_y - 10.7}]
via1 0 [expr {$bias_y - 11.0}]
rect m2 -0.2 [expr {$bias_y - 11.2}] 0.2 34.6

# guard ring on vss
ring -72.0 -57.0 72.0 36.0

# ports; match's pad is drawn again here so that its label lies on metal of the top cell
rect m2 -3.86 -54.66 -3.54 -54.34
pin rf_p m4 -54.77 -33.5 -53.77 -32.0 1
pin rf_n m4 53.77 -33.5 54.77 -32.0 2
pin g_p m4 -3.0 32.0 -2.0 33.5 3
pin g_n m4 2.0 32.0 3.0 33.5 4
pin vb_rf m2 -0.2 33.8 0.2 34.6 5
pin match m2 -3.86 -54.66 -3.54 -54.34 6
pin vss m1 -1.0 -57.0 1.0 -56.0 7

select top cell
file mkdir build/layout
gds write build/layout/rfin.gds

quit -noprompt
