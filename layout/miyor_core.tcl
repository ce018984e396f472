# MIYOR core layout

source [file join [file dirname [info script]] drawing.tcl]
source [file join [file dirname [info script]] current_density.tcl]
open_cell miyor_core npn13g2_nx10.gds npn13g2_nx1.gds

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
set left -137
set right 422
set top 274
tie $left 1 $right 2.2
tie $left [expr {$top - 1.2}] $right $top
tie $left 1 [expr {$left + 1.2}] $top
tie [expr {$right - 1.2}] 1 $right $top
tie 15 1 16.2 [expr {$top - 1.2}]
tie 41 1 42.2 204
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
rect metal1 38 [expr {[row 1] + 1.02}] 38.8 140.7
rect metal1 28.5 [expr {[row 1] - 1.26}] 29.3 129.3

# Reference collector diode
place npn13g2_nx1 xqrd 34 141.6
rect metal2 33.075 140.815 38.8 141.6
rect metal2 38.0 139.9 38.8 141.6
rect via1 38.1 140.0 38.7 140.6
rect metal1 34.9 140.34 35.8 140.58
rect metal1 34.9 142.61 35.8 142.85
rect metal1 35.0 140.34 35.8 143.65
rect metal1 35.0 142.85 37.9 143.65
rect metal1 37.0 142.85 37.9 147.6

# Discharge across the diode
resistor rhigh xrrd 39.6 137.45 0.5 18.4
rect metal1 38.8 127.25 39.83 128.05
rect metal1 37.92 146.85 39.83 147.65

# Reference base resistor and bleed, joined at bline
resistor rhigh xrrb 8 60 1 43.8
rect via1 7.6 37.15 8.4 37.75
rect metal2 7.5 34.35 8.5 37.85
rect metal2 7.5 34.35 29.3 35.1
rect via1 28.5 34.4 29.3 35.05
resistor rppd xrbl 8 112 1 32.4
rect metal1 7.52 82.1 8.48 95.8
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

# Helper
place npn13g2_nx1 xqh 8 150
rect metal2 7.5 93.4 8.5 149.3
rect metal1 2.5 148.74 7.1 148.98
rect metal1 2.5 148.2 4.0 149.5
stack 2.6 148.3 3.9 149.4 1 3
rect metal1 8.9 151.02 12.2 151.46
rect metal1 11.0 150.9 12.2 151.9
rect via1 11.1 151.0 12.1 151.8
rect metal2 11.0 150.9 12.2 173.2

# Helper collector feed
resistor rppd xrhc 13.2 160 1 6.5
rect via1 12.75 155.8 13.65 156.5
rect metal2 11.0 155.7 13.75 156.6
rect via1 12.75 163.5 13.65 164.2

# Source follower, its nwell on hc
# The source and drain straps cross the middle of the fingers, so that no strip carries
# more than about half of its two fingers' current.
mos sg13_hv_pmos xmhf 6 174 10 0.45 4
strap 6 0.45 4 1 172.4 173.2 4.9 12.2
strap 6 0.45 4 0 174.6 175.4 -61.0 7.9
rect nwell 3.0 167.6 11.3 180.4
rect nsubdiff 9.6 169.0 10.8 179.0
rect nsubdiffcont 9.8 169.2 10.6 178.8
rect via1 9.8 172.4 10.6 173.2
rect metal1 7.5 179.045 8.6 179.9
stack 7.6 179.15 8.4 179.85 1 4

# The follower's drain current goes to the divider's own ground strap, away from the
# reference's tie, where it would shift the reference emitters.
stack -60.8 174.6 -58.2 175.4 2 4

# hc capacitor below the helper, grounded on the reference's tie
device cap_cmim xchc -6 119 w 26 l 26 lmax 75 wmax 75
rect metal6 4.0 128.0 12.6 131.8
rect metal6 10.6 128.0 12.6 155.5
stack 11.1 152.3 12.1 155.0 2 6
rect metal5 7.0 106.0 16.1 114.0
stack 15.2 106.2 16.0 113.8 1 5

# Start-up current of the bias supply at 125 C, in mA, and the helper's feed
set supply_bias_ma 0.5
set follower_ma $helper_ma
strap_current "helper collector feed" metal2 0.9 $follower_ma
via_current "helper collector feed" via1 [cuts via1 12.75 155.8 13.65 156.5] $follower_ma
via_current "bias supply to the feed" via1 [cuts via1 12.75 163.5 13.65 164.2] $follower_ma

# A strip carries two fingers, and the part of its current picked up beyond its via runs along it
set finger_strip [expr {10 - 0.14}]
set strip_share [expr {max(172.4 - 168.975, 178.835 - 173.2) / $finger_strip}]
strap_current "follower strip" metal1 0.26 [expr {$strip_share * $follower_ma / 2}]
via_current "follower drain strips" via1 [expr {3 * [cuts via1 -0.13 174.6 0.13 175.4]}] $follower_ma
via_current "follower source strips" via1 [expr {2 * [cuts via1 -0.13 172.4 0.13 173.2]}] $follower_ma
strap_current "follower source strap" metal2 0.8 $follower_ma
strap_current "follower ground line" metal2 0.8 $follower_ma
foreach level {2 3} {
    via_current "follower ground to the strap" via$level [cuts via$level -60.8 174.6 -58.2 175.4] $follower_ma
}

# ibias: helper base, reference diode, clamp, left edge
stack 37.92 146.85 38.88 147.6 1 3
rect metal3 [expr {$left + 2}] 148.3 38.9 149.4
rect metal3 37.9 146.8 38.9 149.4
strap_current "ibias line and port" metal3 1.1 $ibias_ma
foreach level {1 2} {
    via_current "ibias to reference diode" via$level [cuts via$level 37.92 146.85 38.88 147.6] $ibias_ma
}
strap_current "reference collector bus" metal1 0.8 $ibias_ma

# ibias capacitor, beside the left ring
# It is drawn as two 70.71 um squares in parallel, one each side of the ibias line,
# because one MIM may not exceed 5625 um2 (MIM.g). The halves hold the 100 um square's
# area, so LVS merges them into xcib.
device cap_cmim xcib_lower -99.245 110.945 w 70.71 l 70.71 lmax 70.71 wmax 70.71
device cap_cmim xcib_upper -99.245 186.755 w 70.71 l 70.71 lmax 70.71 wmax 70.71
stack -93.4 148.4 -91.8 149.3 3 6
rect metal6 -94.0 145.8 -91.2 151.8

# Ground plates stacked down onto the ring, clear of the sinkb and en pins
stack -136.8 106.0 -136.0 146.5 1 5
stack -136.8 151.5 -136.0 193.5 1 5
rect metal5 -136.9 105.9 -134.0 146.9
rect metal5 -136.9 150.8 -134.0 193.6

# The reference, the bleed, the enable and the ramp copy return through the tie beside
# the reference. The rgc clamp conducts only with EN low, while the bleed is off.
strap_current "reference ground tie" metal1 0.8 $reference_tie_ma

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
rect metal2 35.5 190.8 36.3 193.3
rect metal1 33.12 192.545 34.88 194.5
rect via1 33.5 193.8 34.5 194.4
rect metal2 33.4 193.7 34.6 196.4
stack 33.4 195.2 34.6 196.4 2 3
rect metal3 [expr {$left + 2}] 195.2 34.6 196.4
stack 35.5 192.5 36.9 193.9 2 3
rect metal3 35.5 192.5 36.9 243.8

# Clamp gates to vbg
rect metal2 17.0 192.75 29.0 193.3
rect metal2 17.0 192.75 17.8 245.4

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
# divider's current, and the helper follower's, stay off the substrate ring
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
strap_current "divider ground strap" metal4 [expr {$ground_x2 - $ground_x1}] [expr {$divider_ma + $follower_ma}]
foreach level {1 2 3} {
    via_current "ground strap to gnd pin" via$level [cuts via$level 0.1 1.1 9.9 2.1] [expr {$divider_ma + $follower_ma}]
}
strap_current "gnd pin" metal1 10.0 $core_ground_ma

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
# Lload closes the tank's loop from lld to vcci, and extraction is capacitance only, so
# both coil pins sit on the top edge right over the cmim and the series spoiler, and the
# loop's wiring is wide and its via arrays large; the script prints its estimate below.
# Centred so that its right edges stay where the tank rail and the vcci riser meet them
device cap_cmim xct 120.9 200 w 42.8 l 42.8 lmax 75 wmax 75
rect metal6 73.5 184 100 188.7
strap_current "tank bus to the cmim" metal6 4.7 $stage_ma
# The cmim's bottom plate rises to a TopMetal2 riser that runs on to the vcci pin
rect metal5 142.9 177.1 160 222.9
stack 145 178 159.5 201.5 5 7
# 19 um wide, and 5.5 um from the parallel spoiler's riser (the TopMetal2 wide-line space)
rect metal7 144.5 177.5 163.5 $top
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
lassign [resistor rsil xrser 195 200 18 6.8] series_top series_bottom
set series_x1 186.12
set series_x2 203.88
# The tank head's stack rises 20 um over the free space above the rail, so that its
# cuts are many at every level; TopVia1 stays under the rail
set head_top 225.0
set head_tv1_top 213.4
stack $series_x1 [expr {$series_top + 0.1}] $series_x2 $head_top 1 5
set head_tv1_bottom 204.3
rect via5 $series_x1 $head_tv1_bottom $series_x2 $head_tv1_top
rect metal6 185.62 203.85 204.38 214
rect metal6 140 209 $right 214
# The tank rail is 10 um tall between the cmim and the series spoiler
rect metal6 142 204 186 214
set lld_bottom 191.0
# The lld head's stack reaches Metal5 and runs 5 um below the pad
set lld_low 186.1
stack $series_x1 $lld_low $series_x2 [expr {$series_bottom - 0.1}] 1 5
foreach level {1 2 3 4} {
    via_current "series spoiler, tank head" via$level [cuts via$level $series_x1 [expr {$series_top + 0.1}] $series_x2 $head_top] $stage_ma
}
via_current "series spoiler, tank head" via5 [cuts via5 $series_x1 $head_tv1_bottom $series_x2 $head_tv1_top] $stage_ma
strap_current "tank rail to the series spoiler" metal6 10.0 $stage_ma
foreach level {1 2 3 4} {
    via_current "series spoiler, lld head" via$level [cuts via$level $series_x1 $lld_low \
        $series_x2 [expr {$series_bottom - 0.1}]] $stage_ma
}

# lld: a Metal3 to Metal5 plate from the lld head's stack to the right of the spoiler,
# then up, clear of the Metal3 line under the vcci rail; TopVia1 takes it to a TopMetal1
# strap, over the tank rail's space, up to the lld pin on the top edge
set lld_x1 206.0
set lld_x2 220.0
set lld_tm1_x2 226.0
set plate_top 236.0
set lld_tm1_bottom 215.7
foreach layer {metal3 metal4 metal5} {
    rect $layer [expr {$series_x1 - 0.1}] [expr {$lld_low - 0.1}] $lld_x2 [expr {$series_bottom - 0.1}]
    rect $layer $lld_x1 [expr {$lld_low - 0.1}] $lld_x2 $plate_top
}
foreach level {3 4} {
    rect via$level [expr {$lld_x1 + 0.3}] $lld_low [expr {$lld_x2 - 0.3}] [expr {$plate_top - 0.3}]
}
rect via5 [expr {$lld_x1 + 0.5}] [expr {$lld_tm1_bottom + 0.5}] [expr {$lld_x2 - 0.5}] [expr {$plate_top - 0.5}]
rect metal6 $lld_x1 $lld_tm1_bottom $lld_tm1_x2 $top
stacked_current "lld head to the plate" {metal3 metal4 metal5} [expr {$series_bottom - $lld_low}] $stage_ma
stacked_current "lld plate" {metal3 metal4 metal5} [expr {$lld_x2 - $lld_x1}] $stage_ma
foreach level {3 4} {
    via_current "lld plate" via$level [cuts via$level [expr {$lld_x1 + 0.3}] $lld_low \
        [expr {$lld_x2 - 0.3}] [expr {$plate_top - 0.3}]] $stage_ma
}
via_current "lld plate to TopMetal1" via5 [cuts via5 [expr {$lld_x1 + 0.5}] [expr {$lld_tm1_bottom + 0.5}] \
    [expr {$lld_x2 - 0.5}] [expr {$plate_top - 0.5}]] $stage_ma
strap_current "lld strap and pin" metal6 [expr {$lld_tm1_x2 - $lld_x1}] $stage_ma
foreach level {5 6} {
    via_current "cmim bottom plate to the vcci riser" via$level [cuts via$level 145 178 159.5 201.5] $stage_ma
}
strap_current "vcci riser and pin" metal7 19.0 $stage_ma

# Estimate of the tank loop's wiring, which extraction leaves out: the cmim's top plate
# along the tank rail to the series spoiler, its two heads, the lld strap, then from the
# vcci pin down the riser to the cmim's bottom plate, from the kit's LEF figures.
set parts {}
lappend parts "tank rail" [expr {$lef_sheet(metal6) * (186 - 142.0) / 10.0}]
set r 0.0
foreach level {1 2 3 4} {
    set r [expr {$r + $lef_cut(via$level) / [cuts via$level $series_x1 [expr {$series_top + 0.1}] $series_x2 $head_top]}]
}
set r [expr {$r + $lef_cut(via5) / [cuts via5 $series_x1 $head_tv1_bottom $series_x2 $head_tv1_top]}]
lappend parts "tank head" $r
set r 0.0
foreach level {1 2 3 4} {
    set r [expr {$r + $lef_cut(via$level) / [cuts via$level $series_x1 $lld_low $series_x2 [expr {$series_bottom - 0.1}]]}]
}
lappend parts "lld head" $r
# Three metals in parallel: along the plate from the head's centre, then up it
set plate_sheet [expr {$lef_sheet(metal3) / 3.0}]
set r [expr {$plate_sheet * (0.5 * ($lld_x1 + $lld_x2) - 0.5 * ($series_x1 + $series_x2)) / ($series_bottom - $lld_low)}]
set r [expr {$r + $plate_sheet * ($lld_tm1_bottom - $lld_low) / ($lld_x2 - $lld_x1)}]
set r [expr {$r + $lef_cut(via5) / [cuts via5 [expr {$lld_x1 + 0.5}] [expr {$lld_tm1_bottom + 0.5}] [expr {$lld_x2 - 0.5}] [expr {$plate_top - 0.5}]]}]
set r [expr {$r + $lef_sheet(metal6) * ($top - $lld_tm1_bottom) / ($lld_tm1_x2 - $lld_x1)}]
lappend parts "lld strap" $r
set r [expr {$lef_sheet(metal7) * ($top - 190.0) / 19.0}]
foreach level {5 6} {
    set r [expr {$r + $lef_cut(via$level) / [cuts via$level 145 178 159.5 201.5]}]
}
lappend parts "vcci riser" $r
set line "tank loop:"
set total 0.0
foreach {name r} $parts {
    append line [format " %s %.3f ohm," $name $r]
    set total [expr {$total + $r}]
}
puts [format "%s total %.3f ohm in series with Lload" $line $total]

# Rail switch and its nwell tie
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
rect via1 299 238.3 301 238.75
rect metal2 299 238.2 301 239.4
stack 299 238.2 301 239.4 2 3

# g from the switch gate to the start-up block
rect metal3 37.5 238.2 301 239.4

# Start-up tracks above the divider, in metal3: enb, vbg, vccb and g
rect metal3 -53.6 243.0 36.9 243.8
rect metal3 -55.1 244.6 17.9 245.4
rect metal3 -30.4 246.0 13.85 247.0
rect metal3 -38.3 247.8 38.5 248.6
rect metal3 37.5 238.2 38.5 248.6
rect via2 17.1 244.7 17.7 245.3

# VCC line for the start-up block
# It is 4 um wide, so that it drops under 5 mV, against the 30 mV that xmbs is sized for.
rect metal4 -61.6 251.8 $vcc_x1 255.8

# cl timing capacitor
device cap_cmim xccl -32 164.5 w 58 l 58 lmax 75 wmax 75
rect metal5 -61.6 193.5 -59.6 255.8
rect via4 -61.5 251.9 -59.7 255.7
rect metal6 -58.8 193.0 -55.2 207.1
stack -58.3 205.0 -55.7 206.6 1 6
rect metal6 -21.4 193.0 -19.0 260.9

# cl to vbg and clr
resistor rhigh xrcl -58 234.4 0.5 55.2
# xrbg is half as long, with its foot on cl beside xrcl's
resistor rhigh xrbg -56 220.6 0.5 27.6
stack -58.2 262.25 -57.8 262.95 1 3
rect metal3 -58.3 262.15 -57.7 269.3
rect metal3 -58.3 268.5 -45.7 269.3
rect metal1 -56.23 234.6 -54.4 235.4
rect via1 -54.9 234.7 -54.5 235.3
rect metal2 -55.0 234.6 -54.4 245.4
rect via2 -54.9 244.7 -54.5 245.3

# VCC PMOS: inverter, cl pull-up, gate pull-up and bias supply switch
mos sg13_hv_pmos xmhp -50.5 265 4 0.45 1
mos sg13_hv_pmos xmcp -46.5 266.5 1 0.45 1
mos sg13_hv_pmos xmgu -41 262 10 0.45 4
mos sg13_hv_pmos xmbs -33.5 262 10 0.45 4
rect nwell -52.3 252.7 -30.3 268.6
rect nsubdiff -51.8 253.2 -30.8 254.4
rect nsubdiffcont -51.6 253.4 -31.0 254.2
stack -51.2 253.4 -50.6 254.2 1 4
stack -47.2 253.4 -46.6 254.2 1 4
stack -41.5 253.4 -40.5 254.2 1 4
stack -34.0 253.4 -33.0 254.2 1 4

# Sources to VCC
rect via1 -51.045 263.2 -50.785 264.0
rect metal2 -51.2 253.3 -50.6 264.1
rect via1 -47.045 266.05 -46.785 266.75
rect metal2 -47.2 253.3 -46.6 266.85
strap -41 0.45 4 0 260.4 261.2 -42.9 -39.1
rect metal2 -41.4 253.3 -40.6 261.2
strap -33.5 0.45 4 0 260.4 261.2 -35.4 -31.6
rect metal2 -33.9 253.3 -33.1 261.2

# enb to the inverter input
rect metal1 -53.5 267.045 -50.085 267.9
rect via1 -53.4 267.1 -53.0 267.85
rect metal2 -53.5 243.0 -52.9 267.95
rect via2 -53.4 243.1 -53.0 243.7

# enh to xmcp, xmgu and xmcn
rect via1 -50.215 265.0 -49.955 265.8
rect metal2 -50.3 265.0 -47.6 265.8
rect metal2 -48.2 265.0 -47.6 267.95
rect metal1 -48.3 267.045 -39.34 267.9
rect via1 -48.1 267.1 -47.7 267.85
rect via1 -40.0 267.1 -39.6 267.85
rect metal2 -40.1 267.0 -39.5 270.4
rect metal2 -40.1 269.6 -21.2 270.4

# clr from xmcp to xrcl
rect via1 -46.215 266.05 -45.955 266.75
rect metal2 -46.3 266.0 -45.7 269.4
rect via2 -46.2 268.6 -45.8 269.2

# Gate pull-up drain to the g track
strap -41 0.45 4 1 262.6 263.4 -42.0 -37.4
rect metal2 -38.2 247.8 -37.4 263.4
rect via2 -38.1 247.9 -37.5 248.5

# Bias supply switch drain and gate
strap -33.5 0.45 4 1 262.6 263.4 -34.5 -29.2
rect metal2 -30.2 246.0 -29.2 263.4
rect via2 -30.1 246.1 -29.3 246.9
rect metal1 -36.4 267.045 -31.84 267.9
rect via1 -36.2 267.1 -35.8 267.85
rect metal2 -36.3 244.6 -35.7 267.95
rect via2 -36.2 244.7 -35.8 245.3

# Inverter NMOS and cl pull-down, with their tie
mos sg13_hv_nmos xmhn -26.5 264 4 0.5 1
mos sg13_hv_nmos xmcn -21.5 265 2 0.5 1
tie -24.6 259.5 -23.4 $top
rect metal1 -26.19 262.2 -24.4 262.9
rect metal1 -23.6 264.2 -21.81 264.9
rect metal1 -28.7 266.045 -26.06 266.9
rect via1 -28.5 266.1 -28.1 266.85
rect metal2 -28.6 243.0 -28.0 266.95
rect via2 -28.5 243.1 -28.1 243.7
rect via1 -27.07 263.0 -26.81 263.8
rect metal2 -27.3 262.9 -26.7 270.4
rect via1 -21.7 266.1 -21.3 266.85
rect metal2 -21.8 266.0 -21.2 270.4
rect via1 -21.19 264.1 -20.93 264.9
rect metal2 -21.3 259.0 -20.3 264.95
stack -20.9 259.0 -19.5 260.4 2 6

# Gate hold: an inverter on vbg, and the g pull-up that it drives
mos sg13_hv_nmos xmhdn -16.0 264 2 0.5 1
mos sg13_hv_pmos xmhdp -12.0 264.5 1 0.45 1
mos sg13_hv_pmos xmgh -7.5 262 10 0.45 1
tie -19.2 259.5 -18.0 $top
rect metal1 -18.4 263.2 -16.31 263.9
rect nwell -14.0 252.7 -5.0 268.6
rect nsubdiff -13.5 253.2 -5.5 254.4
rect nsubdiffcont -13.3 253.4 -5.7 254.2
stack -12.7 253.4 -12.1 254.2 1 4
stack -6.6 253.4 -6.0 254.2 1 4

# Sources to VCC
rect metal1 -12.545 253.4 -12.285 264.0
rect metal1 -7.215 253.4 -6.955 257.1

# vbg to both gates
rect metal1 -16.44 265.045 -11.585 265.9
rect via1 -14.2 265.1 -13.8 265.85
rect metal2 -14.3 244.6 -13.7 265.95
rect via2 -14.2 244.7 -13.8 245.3

# hold from both drains to the pull-up gate
rect via1 -15.69 263.2 -15.43 264.0
rect metal2 -15.8 263.1 -15.2 269.0
rect via1 -11.715 264.05 -11.455 264.75
rect metal2 -11.9 263.95 -11.3 269.0
rect via1 -7.7 267.1 -7.3 267.85
rect metal2 -7.8 267.0 -7.2 269.0
rect metal2 -15.8 268.2 -7.2 269.0

# Pull-up drain to the g track
rect via1 -8.045 257.2 -7.785 258.0
rect metal2 -8.2 247.8 -7.6 258.1
rect via2 -8.1 247.9 -7.7 248.5

# Mirror on the bias supply, its nwell on vccb
mos sg13_hv_pmos xmgp1 2 262 12 1 1
mos sg13_hv_pmos xmgp2 6 262 12 1 1
rect nwell 0.0 251.7 9.5 269.5
rect nsubdiff 0.7 252.2 8.8 253.4
rect nsubdiffcont 0.9 252.4 8.6 253.2
rect via1 8.0 252.5 8.6 253.1
rect metal2 7.9 252.4 8.7 257.1
rect via1 1.18 256.3 1.44 257.1
rect via1 5.18 256.3 5.44 257.1
rect metal2 1.0 256.3 13.75 257.1
rect metal1 2.56 267.7 2.82 268.2
rect metal1 1.31 268.045 9.0 268.9
rect via1 8.3 268.1 8.9 268.85

# vccb riser
rect metal2 12.7 163.4 13.75 257.1
rect via2 12.8 246.1 13.65 246.9

# Ramp copy, base resistor and ballast
resistor rhigh xrgb 33.5 210.6 0.5 18.4
rect metal2 28.4 128.3 30.5 129.3
rect via1 28.5 128.4 29.3 129.2
rect metal2 29.7 128.3 30.5 201.2
rect metal2 29.7 200.4 33.75 201.2
rect via1 33.29 200.45 33.71 201.15
place npn13g2_nx1 xqrg 25 224
rect metal1 33.27 220.0 33.73 222.98
rect metal1 25.9 222.74 33.73 222.98
resistor rppd xrrg 25 212 5 1.2
rect via1 24.7 212.9 25.3 213.5
rect metal2 24.6 212.8 25.4 223.6
rect metal1 16.0 210.4 22.6 211.2

# Base filter capacitor
device cap_cmim xcgb 50 213.5 w 18 l 18 lmax 75 wmax 75
rect metal1 33.27 220.0 37.7 220.8
stack 37.6 220.0 39.0 221.6 1 6
rect metal6 37.1 219.5 42.0 222.1
rect metal5 40.4 201.4 43.0 204.0
stack 41.2 201.5 42.0 203.0 1 5

# Diode into the mirror
place npn13g2_nx1 xqgd 25 234
rect metal1 22.6 225.01 24.1 225.25
rect metal1 22.6 225.0 23.4 225.8
rect via1 22.7 225.1 23.3 225.7
rect metal2 22.6 225.0 23.4 234.5
rect metal2 22.6 233.5 24.1 234.5
rect metal1 25.9 232.74 27.4 232.98
rect metal1 25.9 235.01 27.4 235.25
rect metal1 26.6 232.74 27.4 236.1
rect metal1 26.6 235.3 29.8 236.1
rect via1 29.1 235.4 29.7 236.0
rect metal2 29.0 235.3 29.8 268.9
rect metal2 8.2 268.1 29.8 268.9

# rgc clamp beside the ramp copy, gate on the vbg riser
mos sg13_hv_nmos xmcr 19.9 229.2 1 0.5 1
rect metal1 20.21 228.85 23.4 229.45
rect via1 22.75 228.9 23.25 229.4
rect metal1 15.5 228.85 19.59 229.45
rect metal1 16.9 229.745 20.34 230.6
rect via1 17.1 229.8 17.7 230.55

# Off resistor and the g pull-down mirror
resistor rhigh xroff -1.5 212.4 0.5 73.6
rect via1 -1.7 174.7 -1.3 175.3
rect via1 -1.7 249.5 -1.3 250.1
rect metal2 -1.8 249.3 -1.0 262.8
rect via1 6.56 262.05 6.82 262.75
rect metal2 -1.8 262.0 18.3 262.8
mos sg13_hv_nmos xmgn1 20 263 2 2 1
mos sg13_hv_nmos xmgn2 25.5 261.5 5 2 1
rect metal1 17.5 264.045 26.69 264.9
rect metal2 17.5 262.0 18.3 264.9
rect via1 17.6 264.1 18.2 264.85
rect metal1 21.06 263.7 21.32 264.2
rect metal1 16.0 262.2 18.94 262.9
rect via1 24.18 260.2 24.44 260.9
rect metal2 15.2 260.1 24.5 261.0
rect via1 15.3 260.2 15.9 260.9
rect via1 26.56 262.8 26.82 263.6
rect metal2 26.4 247.8 27.2 263.7
rect via2 26.5 247.9 27.1 248.5

# Capacitor from vbg to vccb
device cap_cmim xcbg -2 226 w 16 l 16 lmax 75 wmax 75
rect metal6 5.0 226.0 18.3 228.0
stack 17.0 226.5 17.8 227.5 2 6
rect metal5 6.0 219.9 13.85 221.7
stack 12.7 220.0 13.75 221.6 2 5

# enb pull-up
resistor rhigh xrpu 4 222.9 0.5 20.2
rect via1 3.77 211.85 4.23 212.55
rect metal2 3.6 211.7 5.8 212.7
rect via2 5.1 211.8 5.7 212.6
rect metal3 4.9 211.6 36.9 212.6
rect via1 3.77 233.25 4.23 233.95
rect metal2 3.6 233.2 4.4 254.5
stack 3.6 253.2 4.4 254.4 2 4

# Miller capacitor under the vcci rail
device cap_cmim xcm 62.5 247.5 w 45 l 45 lmax 75 wmax 75
rect metal5 85.0 239.5 91.5 246.5
stack 88 240.5 91 245.5 5 7
rect metal6 84 231.5 91.5 235.1
stack 88 232 91 234.6 3 6
rect metal3 88 232 91 239.4

# Bias supply: switch sources and drains, track and riser down to the helper's feed
strap_current "start-up supply line" metal4 4.0 [expr {$supply_bias_ma + 0.05}]
foreach level {1 2 3} {
    via_current "bias supply switch source" via$level [cuts via$level -34.0 253.4 -33.0 254.2] $supply_bias_ma
}
set strip_share [expr {max(260.4 - 256.975, 266.835 - 261.2) / $finger_strip}]
strap_current "bias supply switch strip" metal1 0.26 [expr {$strip_share * $supply_bias_ma / 2}]
via_current "bias supply switch strips" via1 [expr {3 * [cuts via1 -0.13 260.4 0.13 261.2]}] $supply_bias_ma
strap_current "bias supply switch straps" metal2 0.8 $supply_bias_ma
strap_current "bias supply track" metal3 1.0 $supply_bias_ma
via_current "bias supply track" via2 [cuts via2 -30.1 246.1 -29.3 246.9] $supply_bias_ma
via_current "bias supply riser" via2 [cuts via2 12.8 246.1 13.65 246.9] $supply_bias_ma
strap_current "bias supply riser" metal2 1.05 $supply_bias_ma

# vcci rail
rect metal7 -14.1 240 $right 246
strap_current "vcci rail" metal7 6.0 $supply_ma

# Ports in the schematic's order
pin rfb metal3 $left 71.0 [expr {$left + 2}] 71.9
pin emit metal6 48.5 0 68.6 2
pin tank metal6 [expr {$right - 2}] 209 $right 214
pin lld metal6 $lld_x1 [expr {$top - 2}] $lld_x2 $top
pin vcci metal7 144.5 [expr {$top - 2}] 163.5 $top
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
