# MIYOR layout: drawing procedures shared by the block scripts, coordinates in um
# Device sizes are the schematics', where each has its reason; LVS compares the two.

# Start Magic in batch with the kit's npn13G2 cells read as they are, then open the cell.
# The fixed seed keeps the generated device cells' names from run to run.
proc open_cell {cell args} {
    crashbackups stop
    drc off
    snap internal
    random seed 1
    gds readonly true
    gds rescale false
    foreach gds $args {
        gds read $gds
    }
    load $cell -silent
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Paint the vias from metal level low up to metal level high (6 is TopMetal1, 7 TopMetal2)
# Each metal is grown past the cuts so that corner cuts meet the endcap rules, and the
# top metals by 0.5 um for TopVia1 and TopVia2.
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 5 && $high >= 6 ? 0.5 : 0.1}]
        set metal [lindex {- metal1 metal2 metal3 metal4 metal5 metal6 metal7} $level]
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}

# Generate a device, then put its origin, its centre, at x y
proc device {kind name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    place $cell $name $x $y
}

# Resistor with metal1 pads on both heads, bar contacts off (CntB.h1)
proc resistor {kind name x y w l} {
    device $kind $name $x $y w $w l $l bar 0 guard 0 vias 0
    set head [expr {$kind eq "rsil" ? 0.12 : 0.2}]
    set half [expr {$w / 2.0 - 0.02}]
    set top [expr {$y + $l / 2.0 + $head}]
    set bottom [expr {$y - $l / 2.0 - $head}]
    rect metal1 [expr {$x - $half}] $top [expr {$x + $half}] [expr {$top + 0.8}]
    rect metal1 [expr {$x - $half}] [expr {$bottom - 0.8}] [expr {$x + $half}] $bottom
    return [list $top $bottom]
}
