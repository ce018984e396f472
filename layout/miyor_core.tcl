# MIYOR core layout

source [file join [file dirname [info script]] drawing.tcl]
source [file join [file dirname [info script]] current_density.tcl]
open_cell miyor_core npn13g2_nx10.gds npn13g2_nx1.gds

# Highest currents of the dc bench in mA (schematic, fast_cold, 2.5 V): the supply and
# the input stage with the cascode at 125 C, the divider at -40 C
set supply_ma 14.5
set stage_ma 4.96
set divider_ma 1.52
set ibias_ma 0.27

# The core's own drawing procedures, for its HV MOS
# HV MOS without guard ring, gates joined by a metal1 bar on top, pitch l + 0.38
proc mos {kind name x y w l fingers} {
    device $kind $name $x $y w $w l $l nf $fingers guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set pitch [expr {$l + 0.38}]
    set half [expr {$fingers * $pitch / 2}]
    rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.045}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.9}]
}

# Connect every drain strip (even) or source strip (odd) to a metal2 strap from y1 to y2
proc strap {x l fingers parity y1 y2 left right} {
    set pitch [expr {$l + 0.38}]
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set strip [expr {$x + ($k - $fingers / 2.0) * $pitch}]
        rect via1 [expr {$strip - 0.13}] $y1 [expr {$strip + 0.13}] $y2
    }
    rect metal2 $left $y1 $right $y2
}

proc row {r} {
    return [expr {20 + 7.6 * $r}]
}

# Input and cascode array: one column of Nx = 10 units at x 50
set array_x 50
set inputs {1 2 3 4 5 6 7 8 9 10 11 12 13 14}
set cascodes {16 17 18 19 20 21 22}
set dummies {0 15 23}

foreach r [concat $inputs $cascodes $dummies] {
    place npn13g2_nx10 xq_a$r $array_x [row $r]
}

# Reference column: eight Nx = 1 units spread over the input rows, dummies between
set reference_x 34
set references {1 3 5 7 8 10 12 14}
for {set r 0} {$r <= 15} {incr r} {
    place npn13g2_nx1 xq_r$r $reference_x [row $r]
}

# Substrate ring and ties
set left -64
set right 422
set top 261
tie $left 1 $right 2.2
tie $left [expr {$top - 1.2}] $right $top
tie $left 1 [expr {$left + 1.2}] $top
tie [expr {$right - 1.2}] 1 $right $top
tie 15 1 16.2 200
tie 41 1 42.2 198
tie 77 1 78.2 198
tie 18 181 38 182.2
rect metal1 15.5 181 18.5 182.2

# Input rows: base to rfb bus, collector to casc bus, emitter up the via stack
# Metal1 is added over each collector bar, because the cell's own 0.44 um bar is too
# narrow for the unit's collector current at its tap.
set casc_x1 68.3
set casc_x2 72.3
set input_bar 0.98
foreach r $inputs {
    set y [row $r]
    rect metal1 43.5 [expr {$y - 1.26}] 49.1 [expr {$y - 1.02}]
    rect metal1 [expr {$array_x - 0.925}] [expr {$y + 1.02}] $casc_x2 [expr {$y + 1.02 + $input_bar}]
    rect via2 [expr {$array_x - 0.7}] [expr {$y - 0.55}] [expr {$array_x + 17.35}] [expr {$y + 0.55}]
}
rect metal1 43.5 [expr {[row 1] - 1.26}] 44.5 [expr {[row 14] - 1.02}]
strap_current "input collector bar" metal1 $input_bar [expr {$stage_ma / 14}]
set y [row 1]
via_current "input emitter row" via2 [cuts via2 [expr {$array_x - 0.7}] [expr {$y - 0.55}] [expr {$array_x + 17.35}] [expr {$y + 0.55}]] \
    [expr {$stage_ma / 14}]

# casc bus: metal1 and metal2 beside the input rows, metal2 and metal3 beside the cascode
# rows, where the cascode collectors pass under it in metal1
set casc_bottom [expr {[row 1] + 1.02}]
set casc_metal1_top [expr {[row 15] + 1.5}]
set casc_metal3_bottom [expr {[row 14] + 4.6}]
set casc_top [expr {[row 22] + 0.77}]
set casc_width [expr {$casc_x2 - $casc_x1}]
rect metal1 $casc_x1 $casc_bottom $casc_x2 $casc_metal1_top
rect via1 [expr {$casc_x1 + 0.1}] [expr {$casc_bottom + 0.1}] [expr {$casc_x2 - 0.1}] [expr {$casc_metal1_top - 0.1}]
rect metal2 $casc_x1 $casc_bottom $casc_x2 $casc_top
rect metal3 $casc_x1 $casc_metal3_bottom $casc_x2 $casc_top
rect via2 [expr {$casc_x1 + 0.1}] [expr {$casc_metal3_bottom + 0.1}] [expr {$casc_x2 - 0.1}] [expr {$casc_top - 0.1}]
stacked_current "casc bus, input rows" {metal1 metal2} $casc_width $stage_ma
stacked_current "casc bus, cascode rows" {metal2 metal3} $casc_width $stage_ma
via_current "casc bus, metal1 end" via1 [cuts via1 [expr {$casc_x1 + 0.1}] [expr {[row 14] + 1.02 + $input_bar}] \
    [expr {$casc_x2 - 0.1}] [expr {$casc_metal1_top - 0.1}]] $stage_ma
via_current "casc bus, metal3 start" via2 [cuts via2 [expr {$casc_x1 + 0.1}] [expr {$casc_metal3_bottom + 0.1}] \
    [expr {$casc_x2 - 0.1}] [expr {[row 16] - 0.785}]] $stage_ma

# Emitter plates from Metal3 to TopMetal1; TopMetal1 runs down to the emit port
set plate [list 48.5 [expr {[row 1] - 3.2}] 68.6 [expr {[row 14] + 3.2}]]
foreach layer {metal3 metal4 metal5 metal6} {
    rect $layer {*}$plate
}
lassign $plate x1 y1 x2 y2
stack [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] 3 6
rect metal6 48.5 0 68.6 [lindex $plate 3]
foreach level {3 4 5} {
    via_current "emitter plate" via$level [cuts via$level [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]] $stage_ma
}
strap_current "emitter strap to emit" metal6 [expr {$x2 - $x1}] $stage_ma

# Estimate the emitter path from the tap to the units, which adds to Le's DC drop.
# Extraction is capacitance only, so this figure is the only record of it. Via2 takes
# 20 ohm a cut and TopVia1 4 ohm (the kit's LEF), TopMetal1 21 mohm a square, and the
# current enters the plate evenly along the rows, a third of their length in squares.
set pitch 0.41
set cuts_via2 [expr {[llength $inputs] * int((18.05 - 0.1) / $pitch) * int((1.1 - 0.1) / $pitch)}]
set cuts_top [expr {int(($x2 - $x1 - 1.2 - 0.84) / 0.84) * int(($y2 - $y1 - 1.2 - 0.84) / 0.84)}]
set width [expr {$x2 - $x1}]
set squares [expr {([row 1] - 0.0) / $width + ([row 14] - [row 1]) / $width / 3.0}]
set r_via2 [expr {20.0 / $cuts_via2}]
set r_via [expr {4.0 / $cuts_top * 3}]
set r_metal [expr {0.021 * $squares}]
puts [format "emitter path: via2 %.1f mohm (%d cuts), plate vias %.1f mohm, TopMetal1 %.1f mohm (%.2f squares), total %.3f ohm" \
    [expr {1e3 * $r_via2}] $cuts_via2 [expr {1e3 * $r_via}] [expr {1e3 * $r_metal}] $squares [expr {$r_via2 + $r_via + $r_metal}]]

# Cascode rows: base to cb bus, emitter to casc bus, collector to tank bus
# The collector bars are widened as the input's are.
set tank_x1 73.5
set tank_x2 76.0
set cascode_bar 1.58
foreach r $cascodes {
    set y [row $r]
    rect metal1 43.5 [expr {$y - 1.26}] 49.1 [expr {$y - 1.02}]
    rect metal2 67.5 [expr {$y - 0.785}] $casc_x2 [expr {$y + 0.77}]
    rect metal1 [expr {$array_x - 0.925}] [expr {$y + 1.02}] $tank_x2 [expr {$y + 1.02 + $cascode_bar}]
}
rect metal1 43.5 [expr {[row 16] - 1.26}] 44.5 202.6
strap_current "cascode collector bar" metal1 $cascode_bar [expr {$stage_ma / 7}]
strap_current "cascode emitter tap" metal2 1.555 [expr {$stage_ma / 7}]

# Tank bus: metal1 to TopMetal1 stacked along its length, so TopMetal1 carries the current
set tank_bottom [expr {[row 16] + 1.02}]
stack [expr {$tank_x1 + 0.1}] [expr {$tank_bottom + 0.1}] [expr {$tank_x2 - 0.1}] 188.6 1 6
stacked_current "tank bus" {metal1 metal2 metal3 metal4 metal5 metal6} [expr {$tank_x2 - $tank_x1}] $stage_ma
set y [row 16]
foreach level {1 2 3 4 5} {
    via_current "tank bus, one collector" via$level [cuts via$level [expr {$tank_x1 + 0.1}] [expr {$y + 1.02}] \
        [expr {$tank_x2 - 0.1}] [expr {$y + 1.02 + $cascode_bar}]] [expr {$stage_ma / 7}]
}

# Discharge from casc to cb above the array
resistor rhigh xrdis 64 212 0.5 18.4
rect metal1 43.5 201.8 64.23 202.6
rect metal1 63.77 221.4 65.6 222.2
stack 64.6 221.45 65.5 222.15 1 3
rect metal3 64.5 221.35 72.3 222.25
rect metal3 71.3 [expr {$casc_top - 1}] 72.3 222.25

# Array dummies: every terminal to gnd
foreach r {0 15} {
    set y [row $r]
    rect metal1 41 [expr {$y - 1.26}] 67.625 [expr {$y + 1.46}]
}
set y [row 23]
rect metal1 [expr {$array_x - 0.975}] [expr {$y - 1.26}] 67.625 [expr {$y + 1.46}]
rect metal2 67.5 [expr {$y - 0.785}] 78.2 [expr {$y + 0.77}]
rect via1 77.1 [expr {$y - 0.6}] 78.1 [expr {$y + 0.6}]

# Reference units with their rppd ballasts, and reference dummies
for {set r 0} {$r <= 15} {incr r} {
    set y [row $r]
    set x $reference_x
    if {$r in $references} {
        rect metal1 [expr {$x + 0.9}] [expr {$y + 1.02}] 38.8 [expr {$y + 1.46}]
        rect metal1 28.5 [expr {$y - 1.26}] [expr {$x - 0.9}] [expr {$y - 1.02}]
        resistor rppd xrb_r$r 23 $y 5 1.2
        rect via1 23.7 [expr {$y + 0.9}] 25.3 [expr {$y + 1.3}]
        rect metal2 23.6 [expr {$y - 0.6}] [expr {$x - 0.7}] [expr {$y + 0.6}]
        rect metal2 23.6 [expr {$y - 0.6}] 25.4 [expr {$y + 1.4}]
        rect metal1 15.5 [expr {$y - 1.7}] 21.5 [expr {$y - 0.85}]
    } else {
        rect metal1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.46}]
        rect metal2 [expr {$x + 0.7}] [expr {$y - 0.6}] 42.2 [expr {$y + 0.6}]
        rect via1 41.1 [expr {$y - 0.5}] 42.1 [expr {$y + 0.5}]
    }
}
rect metal1 38 [expr {[row 1] + 1.02}] 38.8 135.15
rect metal1 28.5 [expr {[row 1] - 1.26}] 29.3 [expr {[row 14] - 1.02}]

# Reference collector resistor from ibias
resistor rppd xrrc 38.4 141 1 11.3

# Reference base resistor and bleed, joined at bline
resistor rhigh xrrb 8 60 1 49.3
rect via1 7.6 34.4 8.4 35.0
rect metal2 7.5 34.35 29.3 35.1
rect via1 28.5 34.4 29.3 35.05
resistor rppd xrbl 8 112 1 32.4
rect metal1 7.52 84.85 8.48 95.8
rect metal1 7.52 128.4 16.2 129.2

# Input feed, split at fmid, and the sink feed
resistor rhigh xrf2 -4 77 4 10.1
resistor rhigh xrf1 -4 90 4 1.34
resistor rhigh xrsb -4 100 4 6.68
rect metal1 -5.98 82.25 -2.02 89.13
rect metal1 -5.98 90.87 -2.02 96.62
rect via1 -5 93.5 -3 94.3
rect metal2 -5 93.4 8.48 94.4
rect via1 7.6 93.5 8.4 94.3

# Feed decoupling at fmid
device cap_cmim xcf -30 35 w 36 l 36 lmax 75 wmax 75
rect metal1 -6 84 -3.8 86.2
stack -6 84 -3.8 86.2 1 6
rect metal6 -14 50 -3.8 86.2
rect metal5 -40 1 -20 17
stack -40 1.1 -20 2.1 1 5

# rfb: feed to the middle of the base bus, and out to the left edge
stack -5.5 71.0 -2.5 71.75 1 3
rect metal3 [expr {$left + 2}] 71.0 44.5 71.9
stack 43.5 71.0 44.5 71.9 1 3

# Helper and the diode in its collector
place npn13g2_nx1 xqh 8 150
place npn13g2_nx1 xqd 8 166
rect metal2 7.5 93.4 8.5 149.3
rect metal1 2.5 148.74 7.1 148.98
rect metal1 2.5 148.2 4.0 149.5
stack 2.6 148.3 3.9 149.4 1 3
rect metal1 8.9 151.02 12.2 151.46
rect metal1 11.0 150.9 12.2 151.9
rect via1 11.1 151.0 12.1 151.8
rect metal2 11.0 150.9 12.2 166.6
rect metal2 8.7 165.3 12.2 166.6
rect metal1 3.0 164.74 7.1 164.98
rect metal1 3.0 167.02 8.9 167.46
rect metal1 3.0 164.74 3.8 167.46
rect metal1 1.5 166 3.8 168.3
stack 1.5 166 3.8 168.3 1 7
rect metal7 1.5 166 3.8 246

# Discharge across the diode, from hc up to the vcci riser
resistor rhigh xrhd 11.6 182 0.5 18.4
rect metal2 11.0 166.6 12.2 172.7
rect via1 11.4 171.9 11.8 172.5
rect metal1 1.4 191.4 11.83 192.2
stack 1.5 190.5 3.8 192.8 1 7

# Bleed and base currents of the helper, 0.1 to 0.2 mA
foreach level {1 2 3 4 5 6} {
    via_current "diode feed from vcci" via$level [cuts via$level 1.5 166 3.8 168.3] 0.2
}

# ibias: helper base, reference collector resistor, clamp, left edge
stack 37.92 146.85 38.88 147.6 1 3
rect metal3 [expr {$left + 2}] 148.3 38.9 149.4
rect metal3 37.9 146.8 38.9 149.4
strap_current "ibias line and port" metal3 1.1 $ibias_ma
foreach level {1 2} {
    via_current "ibias to reference collector" via$level [cuts via$level 37.92 146.85 38.88 147.6] $ibias_ma
}
strap_current "reference collector bus" metal1 0.8 $ibias_ma

# The reference, the bleed and the enable return through the tie beside the reference
strap_current "reference ground tie" metal1 0.8 [expr {$ibias_ma + 0.2}]

# bline up to the clamp
stack 7.5 140 8.5 141 2 4
rect metal4 7.5 140 8.5 189.9
rect metal4 7.5 188.9 26.5 189.9

# Enable and clamps
mos sg13_hv_nmos xmc1 22 190 5 0.5 2
mos sg13_hv_nmos xmc2 28 190 2 0.5 1
mos sg13_hv_nmos xmen 34 190 5 0.5 2
strap 22 0.5 2 0 187.8 188.6 19.2 23.1
strap 22 0.5 2 1 190.8 191.6 15.2 22.3
strap 28 0.5 1 0 189.1 189.7 25.5 27.9
strap 28 0.5 1 1 190.1 190.7 28.2 29.2
strap 34 0.5 2 0 190.8 191.6 32.9 36.3
strap 34 0.5 2 1 187.8 188.6 33.6 34.4
rect via1 15.3 190.9 16.1 191.5
stack 19.2 187.6 20.4 188.8 2 3
rect metal3 19.2 148.3 20.4 188.8
stack 25.5 188.9 26.5 189.9 2 4
rect metal2 28.5 181.2 29.2 190.7
rect via1 28.5 181.3 29.1 182.1
rect via1 33.6 181.3 34.4 182.1
rect metal2 33.6 181.2 34.4 188.6
rect metal1 27.56 191.045 28.44 193.3
rect via1 21.5 192.8 22.5 193.25
rect via1 27.6 192.8 28.4 193.25
rect metal2 21 192.75 36.3 193.3
rect metal2 35.5 190.8 36.3 193.3
rect metal1 33.12 192.545 34.88 194.5
rect via1 33.5 193.8 34.5 194.4
rect metal2 33.4 193.7 34.6 196.4
stack 33.4 195.2 34.6 196.4 2 3
rect metal3 [expr {$left + 2}] 195.2 34.6 196.4
stack 35.5 192.5 36.9 193.9 2 3
rect metal3 35.5 192.5 36.9 239.4
rect metal3 35.5 238.2 301 239.4

# Cascode divider: eight rsil in series below cb, two above, all 1 um wide
# Every head is stacked to metal3 over 2 um beyond its pad, and the links are drawn in
# metal1 to metal3 too, because a 1 um head or a 0.8 um link of metal1 alone can't carry
# the divider's current.
set segment 0
foreach length {34.9 34.9 34.9 34.9 34.9 34.9 34.9 34.9 32.25 32.25} {
    set x [expr {-40 + 3 * $segment}]
    set heads($segment) [resistor rsil xrd$segment $x 222 1 $length]
    incr segment
}
set link 2.0

# Stack one head to metal3 and return the span of its link
proc divider_head {segment end} {
    global heads link
    set x [expr {-40 + 3 * $segment}]
    if {$end eq "top"} {
        set y1 [lindex $heads($segment) 0]
        set y2 [expr {$y1 + $link}]
    } else {
        set y2 [lindex $heads($segment) 1]
        set y1 [expr {$y2 - $link}]
    }
    stack [expr {$x - 0.38}] [expr {$y1 + 0.1}] [expr {$x + 0.38}] [expr {$y2 - 0.1}] 1 3
    return [list $y1 $y2]
}

proc divider_link {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3} {
        rect $layer $x1 $y1 $x2 $y2
    }
}

foreach {first second end} {0 1 top 1 2 bottom 2 3 top 3 4 bottom 4 5 top 5 6 bottom 6 7 top 8 9 top} {
    lassign [divider_head $first $end] y1 y2
    divider_head $second $end
    divider_link [expr {-40 + 3 * $first - 0.48}] $y1 [expr {-40 + 3 * $second + 0.48}] $y2
}
stacked_current "divider link" {metal1 metal2 metal3} $link $divider_ma
stacked_current "divider head" {metal1 metal2 metal3} 0.96 $divider_ma
lassign [divider_head 0 bottom] y1 y2
foreach level {1 2} {
    via_current "divider head" via$level [cuts via$level -40.38 [expr {$y1 + 0.1}] -39.62 [expr {$y2 - 0.1}]] $divider_ma
}

# Ground end: a Metal4 strap of its own down the left side to the gnd pin, so that the
# divider's current stays off the substrate ring
set ground_x1 -61.0
set ground_x2 -58.0
divider_link $ground_x1 $y1 -39.52 $y2
stack [expr {$ground_x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$ground_x2 - 0.1}] [expr {$y2 - 0.1}] 1 4
rect metal4 $ground_x1 1.0 $ground_x2 $y2
rect metal4 $ground_x1 1.0 10 4.0
stack 0.1 1.1 9.9 2.1 1 4
foreach level {1 2 3} {
    via_current "divider to ground strap" via$level [cuts via$level [expr {$ground_x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$ground_x2 - 0.1}] [expr {$y2 - 0.1}]] $divider_ma
}
strap_current "divider ground strap" metal4 [expr {$ground_x2 - $ground_x1}] $divider_ma
set ground_ma [expr {$divider_ma + $ibias_ma + 0.2}]
foreach level {1 2 3} {
    via_current "ground strap to gnd pin" via$level [cuts via$level 0.1 1.1 9.9 2.1] $divider_ma
}
strap_current "gnd pin" metal1 10.0 $ground_ma

# cb tap between segments 7 and 8, out to the cascode base bus
lassign [divider_head 7 bottom] y1
lassign [divider_head 8 bottom] - y2
divider_link -19.48 $y1 -15.52 $y2
rect metal1 -18.5 202.2 -16.5 205
stack -18.5 202.2 -16.5 203.6 1 4
rect metal4 -18.5 197.8 -16.5 203.6
rect metal4 -18.5 197.8 44.6 199
stack 43.4 197.8 44.6 199 1 4

# vcci end, up to the rail
lassign [divider_head 9 bottom] y1 y2
divider_link -14.1 201.2 -11.9 $y2
stack -14.1 201.2 -11.9 203.4 1 7
rect metal7 -14.1 201.2 -11.9 246
foreach level {1 2 3 4 5 6} {
    via_current "divider to vcci" via$level [cuts via$level -14.1 201.2 -11.9 203.4] $divider_ma
}
strap_current "divider vcci riser" metal7 2.2 $divider_ma

# sinkb to the left edge
rect via1 -5.5 103.7 -2.5 104.3
rect metal2 [expr {$left + 2}] 103.6 -2.5 104.4

# Decoupling: four cb and one more, then three on vcci, on one gnd plate
set column 0
foreach {x y net} {120 50 cb 193 50 cb 266 50 cb 339 50 cb 120 123 cb 193 123 vcci 266 123 vcci 339 123 vcci} {
    device cap_cmim xc_$column $x $y w 70 l 70 lmax 75 wmax 75
    rect via6 [expr {$x - 30}] [expr {$y - 9}] [expr {$x + 30}] [expr {$y + 9}]
    incr column
}
rect metal5 84.4 1 374.6 158.6
stack 86 1.1 373 2.1 1 5
rect metal7 86 40 372 60
rect metal7 86 113 154 133
rect metal7 86 40 100 152
rect metal7 42.5 146 100 152
rect metal1 42.5 146 44.5 152
stack 42.5 146 44.5 152 1 7
rect metal7 160 113 374 133
rect metal7 362 113 374 246

# Tuned load: tank cmim, split spoiler
device cap_cmim xct 120 200 w 44.6 l 44.6 lmax 75 wmax 75
rect metal6 73.5 184 100 188.7
strap_current "tank bus to the cmim" metal6 4.7 $stage_ma
rect metal5 142.9 177.1 160 222.9
stack 151 180 157 188 5 7
rect metal7 150.5 179.5 157.5 246
resistor rsil xrpar 170 195 2 31.7
rect metal1 169.02 210.87 171.2 213.2
stack 169.02 210.9 171.2 213.1 1 6
rect metal1 169 177 171.2 179.13
stack 169 177 171.2 179.2 1 7
rect metal7 169 177 171.2 246

# The parallel spoiler's share: about 5 ohm of series spoiler and Lload against its 111 ohm
set parallel_ma [expr {$stage_ma * 5.0 / 116.0}]
strap_current "parallel spoiler heads" metal1 1.96 $parallel_ma
foreach level {1 2 3 4 5 6} {
    via_current "parallel spoiler to vcci" via$level [cuts via$level 169 177 171.2 179.2] $parallel_ma
}

# Series spoiler: both heads are stacked over their whole width, because its 0.8 um
# metal1 pads can't carry the cascode current along the head
lassign [resistor rsil xrser 195 200 18 8.25] series_top series_bottom
set series_x1 186.12
set series_x2 203.88
stack $series_x1 [expr {$series_top + 0.1}] $series_x2 206.4 1 6
rect metal6 185.62 203.85 204.38 214
rect metal6 140 209 $right 214
set lld_bottom 191.0
stack $series_x1 [expr {$lld_bottom + 0.1}] $series_x2 [expr {$series_bottom - 0.1}] 1 3
rect metal3 $series_x2 $lld_bottom $right $series_bottom
foreach level {1 2 3 4 5} {
    via_current "series spoiler, tank head" via$level [cuts via$level $series_x1 [expr {$series_top + 0.1}] $series_x2 206.4] $stage_ma
}
strap_current "tank rail to the series spoiler" metal6 5.0 $stage_ma
foreach level {1 2} {
    via_current "series spoiler, lld head" via$level [cuts via$level $series_x1 [expr {$lld_bottom + 0.1}] \
        $series_x2 [expr {$series_bottom - 0.1}]] $stage_ma
}
strap_current "lld strap and port" metal3 [expr {$series_bottom - $lld_bottom}] $stage_ma

# Rail switch, its pull-up and its nwell tie
# Every finger strip carries metal2 with via1 along it. The drain strips rise through a
# metal3 plate over the lower part of the fingers to TopMetal2, which joins the vcci rail,
# and the source strips through a metal3 plate over the upper part to Metal4, where the
# VCC strap comes down over the whole switch.
set switch_x 300
set switch_fingers 50
set switch_pitch 0.83
mos sg13_hv_pmos xmsw $switch_x 228 20 0.45 $switch_fingers
set strip_bottom 217.975
set strip_top 237.835
set drain_y1 218.3
set drain_y2 226.5
set source_y1 229.6
set source_y2 237.3
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set x [expr {$switch_x + ($k - $switch_fingers / 2.0) * $switch_pitch}]
    rect metal2 [expr {$x - 0.25}] $strip_bottom [expr {$x + 0.25}] $strip_top
    rect via1 [expr {$x - 0.13}] [expr {$strip_bottom + 0.125}] [expr {$x + 0.13}] [expr {$strip_top - 0.135}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.13}] $drain_y1 [expr {$x + 0.13}] $drain_y2
    } else {
        rect via2 [expr {$x - 0.13}] $source_y1 [expr {$x + 0.13}] $source_y2
    }
}
stack 279.1 $drain_y1 320.9 $drain_y2 3 7
rect metal7 278.6 217.8 321.4 246
stack 277.1 $source_y1 320.9 [expr {$source_y2 + 0.1}] 3 4
# The strap stays under 30 um wide, so that Metal4 needs no slits (Slt.c.M4)
set vcc_x1 286.0
set vcc_x2 314.0
rect metal4 $vcc_x1 [expr {$source_y1 - 0.1}] $vcc_x2 $top
rect metal4 274.9 239.7 $vcc_x1 240.7

# A strip carries two fingers, and the part of its current picked up beyond its plate runs along it
set strip_ma [expr {2.0 * $supply_ma / $switch_fingers}]
set strip_length [expr {$strip_top - $strip_bottom}]
set source_share [expr {max($source_y1 - $strip_bottom, $strip_top - $source_y2) / $strip_length}]
set drain_share [expr {max($drain_y1 - $strip_bottom, $strip_top - $drain_y2) / $strip_length}]
stacked_current "switch source strip" {metal1 metal2} {0.26 0.5} [expr {$strip_ma * $source_share}]
stacked_current "switch drain strip" {metal1 metal2} {0.26 0.5} [expr {$strip_ma * $drain_share}]
via_current "switch strip" via1 [cuts via1 -0.13 [expr {$strip_bottom + 0.125}] 0.13 [expr {$strip_top - 0.135}]] $strip_ma
via_current "switch source strip" via2 [cuts via2 -0.13 $source_y1 0.13 $source_y2] $strip_ma
via_current "switch drain strip" via2 [cuts via2 -0.13 $drain_y1 0.13 $drain_y2] $strip_ma
via_current "switch source plate" via3 [cuts via3 277.1 $source_y1 320.9 [expr {$source_y2 + 0.1}]] $supply_ma
foreach level {3 4 5 6} {
    via_current "switch drain plate" via$level [cuts via$level 279.1 $drain_y1 320.9 $drain_y2] $supply_ma
}
strap_current "switch drain to vcci rail" metal7 42.8 $supply_ma
strap_current "vcc strap and pin" metal4 [expr {$vcc_x2 - $vcc_x1}] $supply_ma

rect nwell 276 214.3 324 241.3
rect nsubdiff 280 214.8 320 216.0
rect nsubdiffcont 280.2 215.0 319.8 215.8
rect via1 280.2 215.05 281 215.75
rect nsubdiff 280 239.6 320 240.8
rect nsubdiffcont 280.2 239.8 319.8 240.6
rect metal1 274.9 239.8 280.5 240.6
stack 275 239.8 276.2 240.6 1 4
rect metal2 277 215 281 215.8
rect metal2 277 215 278 236.5
rect via2 277.1 229.6 277.9 236.4
resistor rhigh xrpu 268 226 0.5 20.2
rect via1 267.8 236.4 268.2 237.0
rect metal2 267.7 234.5 268.3 237.1
rect metal2 267.7 235.5 278 236.5
stack 267.55 214.2 268.45 215.86 1 3
rect metal3 267.55 214.2 268.45 239.4
rect via1 299 238.3 301 238.75
rect metal2 299 238.2 301 239.4
stack 299 238.2 301 239.4 2 3

# vcci rail
rect metal7 -14.1 240 $right 246
strap_current "vcci rail and port" metal7 6.0 $supply_ma

# Ports in the schematic's order
pin rfb metal3 $left 71.0 [expr {$left + 2}] 71.9
pin emit metal6 48.5 0 68.6 2
pin tank metal6 [expr {$right - 2}] 209 $right 214
pin lld metal3 [expr {$right - 2}] $lld_bottom $right $series_bottom
pin vcci metal7 [expr {$right - 2}] 240 $right 246
pin sinkb metal2 $left 103.6 [expr {$left + 2}] 104.4
pin ibias metal3 $left 148.3 [expr {$left + 2}] 149.4
pin en metal3 $left 195.2 [expr {$left + 2}] 196.4
pin vcc metal4 $vcc_x1 [expr {$top - 2}] $vcc_x2 $top
pin gnd metal1 0 1 10 2.2

# Current density table, and no GDS while a strap or via array is over its limit
if {[density_table] > 0} {
    puts "error: a strap or via array in the table above is over its current limit, so no GDS is written"
    quit -noprompt
}

gds write miyor_core.gds
quit -noprompt
