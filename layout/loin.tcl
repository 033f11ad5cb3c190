load loin
box 0 0 0 0
units internal
snap internal

source layout/draw.tcl

# input capacitors, mirror images: bottom plates on the lo pins at the outer edges, top plates on the quad gates
device cap_mim_m3_1 -15.0 0 h w 22 l 22
device cap_mim_m3_1 15.0 0 0 w 22 l 22

# gate bias resistors side by side from vb_lo, each down to its own capacitor's top plate
foreach side {-1 1} {
    set x [expr {$side * 1.5}]
    device res_high_po_0p69 $x 25.0 0 l 18 guard 0
    rect m1 [expr {$side * 1.205}] 14.5 [expr {$side * 5.16}] 15.5
    stack [expr {$side * 5.0}] 15.0
    via3 [expr {$side * 5.0}] 15.0
    # met3 pad to the least area
    rect m3 [expr {$side * 5.0 - 0.3}] 14.7 [expr {$side * 5.0 + 0.3}] 15.3
    rect m4 [expr {$side * 4.8}] 10.0 [expr {$side * 5.2}] 15.2
}
rect m1 -1.795 34.5 1.795 35.5

# guard ring on vss, the substrate under the resistors
ring -29.0 -13.5 29.0 38.5

# ports
pin vb_lo m1 -0.5 34.5 0.5 35.5 5
pin vss m1 -1.0 -13.5 1.0 -12.5 6
pin lo_p m4 -26.9 -1.0 -26.44 1.0 1
pin lo_n m4 26.44 -1.0 26.9 1.0 2
pin lo_gp m4 -15.5 -0.5 -14.5 0.5 3
pin lo_gn m4 14.5 -0.5 15.5 0.5 4

select top cell
file mkdir build/layout
gds write build/layout/loin.gds

quit -noprompt
