# MIYOR core layout

crashbackups stop
drc off
snap internal
random seed 1
gds readonly true
gds rescale false
gds read npn13g2_nx10.gds
gds read npn13g2_nx1.gds
load miyor_core -silent

# Drawing helpers, coordinates in um
# Device sizes are the schematics', where each has its reason; LVS compares the two.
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
foreach r $inputs {
    set y [row $r]
    rect metal1 43.5 [expr {$y - 1.26}] 49.1 [expr {$y - 1.02}]
    rect metal1 67.5 [expr {$y + 1.02}] 72.2 [expr {$y + 1.46}]
    rect via2 [expr {$array_x - 0.7}] [expr {$y - 0.55}] [expr {$array_x + 17.35}] [expr {$y + 0.55}]
}
rect metal1 43.5 [expr {[row 1] - 1.26}] 44.5 [expr {[row 14] - 1.02}]
rect metal1 71 [expr {[row 1] + 1.02}] 72.2 [expr {[row 15] + 1.5}]

# Emitter plates from Metal3 to TopMetal1; TopMetal1 runs down to the emit port
set plate [list 48.5 [expr {[row 1] - 3.2}] 68.6 [expr {[row 14] + 3.2}]]
foreach layer {metal3 metal4 metal5 metal6} {
    rect $layer {*}$plate
}
lassign $plate x1 y1 x2 y2
stack [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] 3 6
rect metal6 48.5 0 68.6 [lindex $plate 3]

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
foreach r $cascodes {
    set y [row $r]
    rect metal1 43.5 [expr {$y - 1.26}] 49.1 [expr {$y - 1.02}]
    rect metal2 67.5 [expr {$y - 0.785}] 72.2 [expr {$y + 0.77}]
    rect metal1 67.5 [expr {$y + 1.02}] 75 [expr {$y + 1.46}]
}
rect metal1 43.5 [expr {[row 16] - 1.26}] 44.5 199
rect metal2 71 [row 14] 72.2 [expr {[row 22] + 0.77}]
rect via1 71 [expr {[row 15] - 1.5}] 72.2 [expr {[row 15] + 1.5}]
rect metal1 73.5 [expr {[row 16] + 1.02}] 75 [expr {[row 22] + 1.46}]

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

# ibias: helper base, reference collector resistor, clamp, left edge
stack 37.92 146.85 38.88 147.6 1 3
rect metal3 [expr {$left + 2}] 148.3 38.9 149.4
rect metal3 37.9 146.8 38.9 149.4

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
set segment 0
foreach length {34.9 34.9 34.9 34.9 34.9 34.9 34.9 34.9 32.25 32.25} {
    set x [expr {-40 + 3 * $segment}]
    set heads($segment) [resistor rsil xrd$segment $x 222 1 $length]
    incr segment
}
foreach {first second end} {0 1 top 1 2 bottom 2 3 top 3 4 bottom 4 5 top 5 6 bottom 6 7 top 8 9 top} {
    set y [lindex $heads($first) [expr {$end eq "top" ? 0 : 1}]]
    set x1 [expr {-40 + 3 * $first - 0.48}]
    set x2 [expr {-40 + 3 * $second + 0.48}]
    if {$end eq "top"} {
        rect metal1 $x1 $y $x2 [expr {$y + 0.8}]
    } else {
        rect metal1 $x1 [expr {$y - 0.8}] $x2 $y
    }
}
rect metal1 $left 203.4 -39.52 204.2
rect metal1 -19.48 203.4 -15.52 205.93
rect metal1 -18.5 202.2 -16.5 205
stack -18.5 202.2 -16.5 203.6 1 4
rect metal4 -18.5 197.8 -16.5 203.6
rect metal4 -18.5 197.8 44.6 199
stack 43.4 197.8 44.6 199 1 4
rect metal1 -14.1 201.2 -12.52 205.93
stack -14.1 201.2 -11.9 203.4 1 7
rect metal7 -14.1 201.2 -11.9 246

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
rect metal1 73.5 184 76 188.7
stack 73.5 184 76 188.7 1 6
rect metal6 73.5 184 100 188.7
rect metal5 142.9 177.1 160 222.9
stack 151 180 157 188 5 7
rect metal7 150.5 179.5 157.5 246
resistor rsil xrpar 170 195 2 31.7
rect metal1 169.02 210.87 171.2 213.2
stack 169.02 210.9 171.2 213.1 1 6
rect metal1 169 177 171.2 179.13
stack 169 177 171.2 179.2 1 7
rect metal7 169 177 171.2 246
resistor rsil xrser 195 200 18 8.25
stack 193 204.3 197 206.4 1 6
rect metal6 192 204.3 198 214
rect metal6 140 209 $right 214
stack 200 194.2 201.5 195.8 1 3
rect metal3 200 194.2 $right 195.5

# Rail switch, its pull-up and its nwell tie
mos sg13_hv_pmos xmsw 300 228 20 0.45 50
strap 300 0.45 50 0 218.5 220.5 279.1 325.2
strap 300 0.45 50 1 234.5 236.5 267.7 320.9
stack 323 218.3 325.2 220.5 2 7
rect metal7 323 218.3 325.2 246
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
resistor rhigh xrpu 268 226 0.5 20.2
rect via1 267.8 236.4 268.2 237.0
rect metal2 267.7 234.5 268.3 237.1
stack 267.55 214.2 268.45 215.86 1 3
rect metal3 267.55 214.2 268.45 239.4
rect via1 299 238.3 301 238.75
rect metal2 299 238.2 301 239.4
stack 299 238.2 301 239.4 2 3
stack 275 234.5 276.2 236.5 2 4
rect metal4 275 234.5 276.2 $top

# vcci rail
rect metal7 -14.1 240 $right 246

# Ports in the schematic's order
pin rfb metal3 $left 71.0 [expr {$left + 2}] 71.9
pin emit metal6 48.5 0 68.6 2
pin tank metal6 [expr {$right - 2}] 209 $right 214
pin lld metal3 [expr {$right - 2}] 194.2 $right 195.5
pin vcci metal7 [expr {$right - 2}] 240 $right 246
pin sinkb metal2 $left 103.6 [expr {$left + 2}] 104.4
pin ibias metal3 $left 148.3 [expr {$left + 2}] 149.4
pin en metal3 $left 195.2 [expr {$left + 2}] 196.4
pin vcc metal4 275 [expr {$top - 2}] 276.2 $top
pin gnd metal1 0 1 10 2.2

gds write miyor_core.gds
quit -noprompt
