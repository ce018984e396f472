# MIYOR emitter follower layout

source [file join [file dirname [info script]] drawing.tcl]
source [file join [file dirname [info script]] current_density.tcl]
open_cell emitter_follower npn13g2_nx10.gds

proc row {r} {
    return [expr {20 + 7.6 * $r}]
}

# The follower units, fe and the ground bus carry both the sink and the bleed
set current $follower_ground_ma
set sinks {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24}
set followers {25 26 27 28}
set dummies {0 29}
set unit_follower [expr {$current / [llength $followers]}]
set unit_sink [expr {$sink_ma / [llength $sinks]}]

# Cell outline
set left 0
set right 152
set top 250

# One column of Nx = 10 units: a dummy, the 24 sink units, the 4 follower units, a dummy
set array_x 28
foreach r [concat $sinks $followers $dummies] {
    place npn13g2_nx10 xq_a$r $array_x [row $r]
}

# Substrate ring and ties on both sides of the column
tie $left 1 $right 2.2
tie $left [expr {$top - 1.2}] $right $top
tie $left 1 [expr {$left + 1.2}] $top
tie [expr {$right - 1.2}] 1 $right $top
tie 19 1 20.2 $top
tie 49 1 50.2 $top

# Array dummies: every terminal to gnd
foreach r $dummies {
    set y [row $r]
    rect metal1 19 [expr {$y - 1.26}] 45.625 [expr {$y + 1.46}]
}

# Base buses on the left: sinkb for the sink rows, fb for the follower rows
foreach r [concat $sinks $followers] {
    set y [row $r]
    rect metal1 21.5 [expr {$y - 1.26}] 27.1 [expr {$y - 1.02}]
}
rect metal1 21.5 [expr {[row 1] - 1.26}] 22.5 [expr {[row 24] - 1.02}]
rect metal1 21.5 [expr {[row 25] - 1.26}] 22.5 [expr {[row 28] - 1.02}]

# Collectors: a via1 row along each collector strip to a metal2 strap above it
foreach r [concat $sinks $followers] {
    set y [row $r]
    rect via1 27.1 [expr {$y + 1.06}] 45.5 [expr {$y + 1.44}]
    rect metal2 [expr {$r in $followers ? 9.4 : 27.1}] [expr {$y + 1.06}] 45.5 [expr {$y + 5.0}]
}
set y [row 1]
via_current "collector via1, follower row" via1 [cuts via1 27.1 [expr {$y + 1.06}] 45.5 [expr {$y + 1.44}]] $unit_follower
strap_current "collector strap, follower row" metal2 3.94 $unit_follower
via_current "collector via1, sink row" via1 [cuts via1 27.1 [expr {$y + 1.06}] 45.5 [expr {$y + 1.44}]] $unit_sink
strap_current "collector strap, sink row" metal2 3.94 $unit_sink

# Follower collectors rise at the left end to the vcci strap on TopMetal2
foreach r $followers {
    set y [row $r]
    stack 9.6 [expr {$y + 1.13}] 13.4 [expr {$y + 4.9}] 2 7
}
rect metal7 9.1 [expr {[row 25] + 0.63}] 13.9 $top
rect metal7 $left 240 13.9 246
foreach level {2 3 4 5 6} {
    set y [row 25]
    via_current "vcci stack, via$level" via$level [cuts via$level 9.6 [expr {$y + 1.13}] 13.4 [expr {$y + 4.9}]] $unit_follower
}
strap_current "vcci strap" metal7 4.8 $current
strap_current "vcci to the port" metal7 6 $current

# Follower emitters: a via stack along each emitter strip up to the fe plate on TopMetal1
# Metal3 to Metal5 stay on the strip, clear of the vcci straps between the rows.
foreach r $followers {
    set y [row $r]
    stack 27.3 [expr {$y - 0.55}] 45.35 [expr {$y + 0.55}] 2 6
}
set y [row 25]
foreach level {2 3 4 5} {
    via_current "emitter stack, via$level" via$level [cuts via$level 27.3 [expr {$y - 0.55}] 45.35 [expr {$y + 0.55}]] $unit_follower
}
set plate [list 26.5 [expr {[row 25] - 1.6}] 71 [expr {[row 28] + 3.2}]]
rect metal6 {*}$plate
lassign $plate - y1 - y2
strap_current "fe plate" metal6 [expr {$y2 - $y1}] $current

# Sink collectors: via2 from each strap to the sc plate on metal3
foreach r $sinks {
    set y [row $r]
    rect via2 27.5 [expr {$y + 1.6}] 45.1 [expr {$y + 4.6}]
}
set y [row 1]
via_current "collector via2, sink row" via2 [cuts via2 27.5 [expr {$y + 1.6}] 45.1 [expr {$y + 4.6}]] $unit_sink
rect metal3 27.1 [expr {[row 1] + 1.0}] 45.5 [expr {[row 24] + 4.8}]
strap_current "sc plate" metal3 18.4 $sink_ma

# Sink collector drop: rppd from fe down to the sc arm
resistor rppd xrsc 57 208.85 10 2.3
rect metal1 52.02 205.5 61.98 207.5
rect metal1 52.02 210.2 61.98 212.2
stack 52.2 205.6 61.8 207.4 1 3
stack 52.2 210.3 61.8 212.1 1 6
rect metal3 45 200.7 62.2 207.5
strap_current "sc arm" metal3 6.8 $sink_ma
foreach level {1 2} {
    via_current "drop, sc pad, via$level" via$level [cuts via$level 52.2 205.6 61.8 207.4] $sink_ma
}
foreach level {1 2 3 4 5} {
    via_current "drop, fe pad, via$level" via$level [cuts via$level 52.2 210.3 61.8 212.1] $sink_ma
}

# Sink emitters: metal2 out of each unit to its rsil ballast, whose far head joins a
# finger to the ground stack of its row
set ballast_x 54
set stack_box {58.6 65.4}
lassign $stack_box stack_x1 stack_x2
foreach r $sinks {
    set y [row $r]
    rect metal2 45.5 [expr {$y - 0.785}] 56.48 [expr {$y + 0.77}]
    rect via1 51.6 [expr {$y - 0.35}] 56.4 [expr {$y + 0.35}]
    rect metal1 51.52 [expr {$y - 6.3}] $stack_x1 [expr {$y - 4.0}]
    rect metal2 51.52 [expr {$y - 6.3}] $stack_x1 [expr {$y - 4.0}]
    rect via1 51.7 [expr {$y - 6.2}] 56.3 [expr {$y - 4.6}]
    stack $stack_x1 [expr {$y - 7.2}] $stack_x2 [expr {$y - 2.4}] 1 6
}
set y [row 1]
strap_current "sink emitter strap" metal2 1.555 $unit_sink
via_current "ballast via1" via1 [cuts via1 51.6 [expr {$y - 0.35}] 56.4 [expr {$y + 0.35}]] $unit_sink
strap_current "ballast finger" metal1 2.3 $unit_sink
foreach level {1 2 3 4 5} {
    via_current "ground stack, via$level" via$level [cuts via$level $stack_x1 [expr {$y - 7.2}] $stack_x2 [expr {$y - 2.4}]] $unit_sink
}

# Ground bus: TopMetal1 and TopMetal2 over the sink rows and their stacks, down to the gnd port
# Slt.c allows 30 um of either without slits, so the bus is held to 29 um.
set bus [list 37 0 66 [expr {[row 24] - 1.9}]]
lassign $bus bus_x1 - bus_x2 bus_top
set bus_width [expr {$bus_x2 - $bus_x1}]
foreach layer {metal6 metal7 via6} {
    rect $layer {*}$bus
}
strap_current "ground bus" metal6 $bus_width $current
strap_current "ground bus" metal7 $bus_width $current
via_current "ground bus, via6" via6 [cuts via6 {*}$bus] $current

# Substrate ring to the ground bus beside the port
rect metal1 [expr {$bus_x1 + 1}] 1.2 [expr {$bus_x2 - 1}] 5
stack [expr {$bus_x1 + 1.1}] 3 [expr {$bus_x2 - 1.1}] 4.9 1 6

# Estimate the sink's emitter path from each ballast to the gnd port, which adds to the
# ballast's drop. Extraction is capacitance only, so this figure is the only record of it.
# A unit's own part is its finger and stack; the bus is shared, so each segment is
# weighted by the units whose current it carries.
set finger_squares [expr {($stack_x1 - $ballast_x) / 2.3}]
set r_finger [parallel [expr {$lef_sheet(metal1) * $finger_squares}] [expr {$lef_sheet(metal2) * $finger_squares}]]
set y [row 1]
set r_stack 0.0
foreach level {1 2 3 4 5} {
    set r_stack [expr {$r_stack + $lef_cut(via$level) / [cuts via$level $stack_x1 [expr {$y - 7.2}] $stack_x2 [expr {$y - 2.4}]]}]
}
set bus_siemens_um [expr {$bus_width / $lef_sheet(metal6) + $bus_width / $lef_sheet(metal7)}]
set count [llength $sinks]
set drop 0.0
set total 0.0
set previous 0.0
foreach r $sinks {
    set tap [expr {[row $r] - 4.8}]
    set units_below [expr {$count - [lsearch $sinks $r]}]
    set drop [expr {$drop + ($tap - $previous) / $bus_siemens_um * $units_below}]
    set total [expr {$total + $drop}]
    set previous $tap
}
set r_shared [expr {$total / $count / $count}]
set r_own [expr {$r_finger + $r_stack}]
set r_path [expr {$r_own + $r_shared * $count}]
puts [format "sink emitter path: finger %.3f ohm, stack %.3f ohm, TopMetal bus %.4f ohm shared (%.3f ohm at %d units), total %.3f ohm a unit" \
    $r_finger $r_stack $r_shared [expr {$r_shared * $count}] $count $r_path]

# Ballast: the reference's drop at ten times its current, less the path
# The core's reference ballast is rppd 5 by 1.2 um (260 ohm a square over w + 0.006 um and
# 35 ohm um at each head); the sink's is rsil 5 um wide (7 ohm a square over w + 0.01 um,
# 4.5 ohm um at each head).
# The finger meets the ballast's far head only for l from 2.6 to 3.3 um; move it with l.
set r_reference [expr {260 * 1.2 / 5.006 + 2 * 35 / 5.0}]
set r_heads [expr {2 * 4.5 / 5.0}]
set r_ballast [expr {$r_reference / 10 - $r_path}]
set ballast_l [expr {round(($r_ballast - $r_heads) * 5.01 / 7 * 100) / 100.0}]
set drop [expr {0.25 * (7 * $ballast_l / 5.01 + $r_heads + $r_path)}]
puts [format "sink ballast: %.2f ohm, the reference's %.2f ohm over ten less the path, rsil 5 by %.2f um; %.3f mV at 250 uA against the reference's %.3f mV at 25 uA" \
    $r_ballast $r_reference $ballast_l $drop [expr {0.025 * $r_reference}]]
foreach r $sinks {
    set y [row $r]
    resistor rsil xrs_$r $ballast_x [expr {$y - 0.52 - $ballast_l / 2.0}] 5 $ballast_l
}

# Base stopper from the in port to the fb bus
lassign [resistor rsil xrst 5 219.5 2 8.5] stopper_top stopper_bottom
rect metal1 4.02 $stopper_top 18 [expr {$stopper_top + 0.8}]
rect via1 17.2 [expr {$stopper_top + 0.1}] 17.9 [expr {$stopper_top + 0.7}]
rect metal2 17.1 $stopper_top 22.5 [expr {$stopper_top + 0.8}]
rect via1 21.6 [expr {$stopper_top + 0.1}] 22.4 [expr {$stopper_top + 0.7}]
rect metal1 3.5 211.3 6.5 $stopper_bottom
stack 3.6 211.4 6.4 213.6 1 6
rect metal6 $left 209 6.9 214.1

# Bleed from fe to the ground stack of the top sink row
lassign [resistor rppd xrbl 65 217.4 1 19.2] bleed_top bleed_bottom
rect metal1 64.4 $bleed_top 65.6 229.8
stack 64.5 228.3 65.5 229.7 1 6
rect metal1 64.52 [expr {[row 24] - 3}] 65.48 $bleed_bottom
strap_current "bleed to the ground stack" metal1 0.96 $bleed_ma

# Output block: fe on its metal5 bottom plate, which faces the substrate, out on its
# TopMetal1 top plate; the block hangs from its top left corner beside the fe plate
set block 75
set block_x [expr {73.5 + $block / 2.0}]
set block_y [expr {237.5 - $block / 2.0}]
device cap_cmim xco $block_x $block_y w $block l $block lmax 75 wmax 75
rect metal5 66.5 $y1 75 $y2
stack 67 [expr {$y1 + 0.6}] 70.5 [expr {$y2 - 0.6}] 5 6
via_current "fe to the output block, via5" via5 [cuts via5 67 [expr {$y1 + 0.6}] 70.5 [expr {$y2 - 0.6}]] $current
rect metal6 [expr {$block_x + $block / 2.0 - 2.2}] 231 $right 236.5
strap_current "out to the port" metal6 5.5 $current

# sinkb to the left edge
rect via1 21.6 103.7 22.4 104.3
rect metal2 $left 103.6 22.5 104.4

# Current density table, and no GDS while a strap or via array is over its limit
if {[density_table] > 0} {
    puts "error: a strap or via array in the table above is over its current limit, so no GDS is written"
    quit -noprompt
}

# Ports in the schematic's order
pin in metal6 $left 209 [expr {$left + 2}] 214
pin out metal6 [expr {$right - 2}] 231 $right 236.5
pin vcci metal7 $left 240 [expr {$left + 2}] 246
pin sinkb metal2 $left 103.6 [expr {$left + 2}] 104.4
pin gnd metal7 $bus_x1 0 $bus_x2 2

gds write emitter_follower.gds
quit -noprompt
