load sfbuf
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

# follower MF: 32 fingers of 5 um, even strips on vdd and odd strips on out, so the outer strips load no signal node
set follower_y 8.0
device nfet_01v8 0 $follower_y 0 w 5 l 0.3 nf 32 guard 0
for {set i 0} {$i <= 32} {incr i} {
    via1 [expr {-9.44 + 0.59 * $i}] [expr {$follower_y + ($i % 2 == 0 ? 1.2 : -1.2)}]
}
rect m2 -9.6 [expr {$follower_y + 1.0}] 9.6 [expr {$follower_y + 1.4}]
rect m2 -9.6 [expr {$follower_y - 1.4}] 9.6 [expr {$follower_y - 1.0}]
# gate pads at both ends, strapped and joined beyond the last finger
foreach y {2.66 -2.89} {
    rect m1 -9.3 [expr {$follower_y + $y}] 10.9 [expr {$follower_y + $y + 0.23}]
}
rect m1 10.6 [expr {$follower_y - 2.89}] 10.9 [expr {$follower_y + 2.89}]

# sink MS: fingers of 4 um, even strips on vss and odd strips on out
set sink_y 0.0
set sink_fingers 15
set first [expr {-0.395 * $sink_fingers}]
device nfet_01v8 0 $sink_y 0 w 4 l 0.5 nf $sink_fingers guard 0
for {set i 0} {$i <= $sink_fingers} {incr i} {
    via1 [expr {$first + 0.79 * $i}] [expr {$sink_y + ($i % 2 == 0 ? -1.0 : 1.0)}]
}
rect m2 -11.96 [expr {$sink_y - 1.2}] [expr {$first + 0.79 * $sink_fingers + 0.2}] [expr {$sink_y - 0.8}]
rect m2 [expr {$first - 0.2}] [expr {$sink_y + 0.8}] 8.2 [expr {$sink_y + 1.2}]
foreach y {2.16 -2.39} {
    rect m1 -7.4 [expr {$sink_y + $y}] [expr {-$first - 0.1}] [expr {$sink_y + $y + 0.23}]
}
rect m1 -7.4 [expr {$sink_y - 2.39}] -7.1 [expr {$sink_y + 2.39}]

# out from the follower's sources down to the sink's drains
rect m2 7.8 [expr {$sink_y + 0.8}] 8.2 [expr {$follower_y - 1.0}]

# guard ring on vss, the sources of the sink tied to it
ring -12.5 -4.0 12.5 12.5
via1 -11.8 [expr {$sink_y - 1.0}]

# ports
pin vdd m2 -9.6 [expr {$follower_y + 1.0}] -8.8 [expr {$follower_y + 1.4}] 1
pin vss m1 -1.0 -4.0 1.0 -3.0 2
pin in m1 10.6 [expr {$follower_y - 0.4}] 10.9 [expr {$follower_y + 0.4}] 3
pin out m2 7.8 3.0 8.2 4.0 4
pin vb_sf m1 -7.4 [expr {$sink_y - 0.4}] -7.1 [expr {$sink_y + 0.4}] 5

select top cell
file mkdir build/layout
gds write build/layout/sfbuf.gds

quit -noprompt
