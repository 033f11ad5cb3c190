# coordinates in um; the internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.23}] [expr {$y - 0.2}] [expr {$x + 0.23}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

set devices 0
proc device {kind x y orientation args} {
    global devices
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    box values 0 0 0 0
    set name generated[incr devices]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {$orientation eq "h"} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# guard ring of p-tap on vss, 1 um wide, substrate contacts on its inner half and met1 contacts on its outer half
proc ring {left bottom right top} {
    set width 1.0
    foreach {x1 y1 x2 y2 dx dy} [list $left $bottom $right [expr {$bottom + $width}] 0 1 \
            $left [expr {$top - $width}] $right $top 0 -1 \
            $left $bottom [expr {$left + $width}] $top 1 0 \
            [expr {$right - $width}] $bottom $right $top -1 0] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
        if {$dx != 0} {
            rect psc [expr {$dx > 0 ? $x1 + 0.55 : $x1 + 0.15}] [expr {$y1 + 1.2}] [expr {$dx > 0 ? $x2 - 0.15 : $x2 - 0.55}] [expr {$y2 - 1.2}]
            rect mcon [expr {$dx > 0 ? $x1 + 0.15 : $x1 + 0.6}] [expr {$y1 + 1.2}] [expr {$dx > 0 ? $x2 - 0.6 : $x2 - 0.15}] [expr {$y2 - 1.2}]
        } else {
            rect psc [expr {$x1 + 1.2}] [expr {$dy > 0 ? $y1 + 0.55 : $y1 + 0.15}] [expr {$x2 - 1.2}] [expr {$dy > 0 ? $y2 - 0.15 : $y2 - 0.55}]
            rect mcon [expr {$x1 + 1.2}] [expr {$dy > 0 ? $y1 + 0.15 : $y1 + 0.6}] [expr {$x2 - 1.2}] [expr {$dy > 0 ? $y2 - 0.6 : $y2 - 0.15}]
        }
    }
}
