# MIYOR hard macro: the drawn core and follower placed as one layout, with its abstract
# Only the straps between the two blocks (tank, sinkb, vcci, gnd), the outer ring and
# the ports at the macro's edge are drawn here; coordinates are the core's, in um.

source [file join [file dirname [info script]] drawing.tcl]
source [file join [file dirname [info script]] current_density.tcl]
open_cell miyor_macro miyor_core.gds emitter_follower.gds

# The core at its own origin, the follower 10 um to its right, their tank, vcci and
# sinkb pins facing across the gap at the same heights
set follower_x 432.0
place miyor_core xcore 0 0
place emitter_follower xef $follower_x 0

# Macro outline: room for the sinkb lanes on the left and top, the ground band below
set left -147.0
set right 592.0
set bottom -48.0
set top 286.0

# Outer substrate ring, tied to gnd only at the gnd pin's plate
tie $left $bottom $right [expr {$bottom + 1.2}]
tie $left [expr {$top - 1.2}] $right $top
tie $left $bottom [expr {$left + 1.2}] $top
tie [expr {$right - 1.2}] $bottom $right $top

# Tank: TopMetal1 across the gap, from the core's tank pin to the follower's input
rect metal6 418 209 [expr {$follower_x + 4}] 214
strap_current "tank strap" metal6 5.0 $follower_ground_ma

# vcci: TopMetal2 from the end of the core's rail to the follower's vcci pin
rect metal7 414 240 [expr {$follower_x + 4}] 246
strap_current "vcci strap to the follower" metal7 6.0 $follower_ground_ma

# sinkb: Metal2 from the core's pin on its left edge, up the left lane, along the top
# lane and down the gap to the follower's pin. The sink's base current flows in it.
set lane 4.0
set left_lane_x [expr {$left + 4}]
set top_lane_y 277.0
set gap_lane_x 424.0
rect metal2 $left_lane_x 102.5 [expr {$left_lane_x + $lane}] [expr {$top_lane_y + $lane}]
rect metal2 $left_lane_x $top_lane_y [expr {$gap_lane_x + $lane}] [expr {$top_lane_y + $lane}]
rect metal2 $gap_lane_x 102.5 [expr {$gap_lane_x + $lane}] [expr {$top_lane_y + $lane}]
set core_link [list [expr {$left_lane_x + $lane}] 103.6 -136.0 104.4]
set follower_link [list [expr {$gap_lane_x + $lane}] 103.6 [expr {$follower_x + 4}] 104.4]
rect metal2 {*}$core_link
rect metal2 {*}$follower_link
set sinkb_length [expr {2 * ($top_lane_y + $lane / 2 - 104.0) + ($gap_lane_x - $left_lane_x)}]
set sinkb_ohm [expr {$lef_sheet(metal2) * $sinkb_length / $lane}]
foreach link [list $core_link $follower_link] {
    lassign $link x1 y1 x2 y2
    set sinkb_ohm [expr {$sinkb_ohm + $lef_sheet(metal2) * ($x2 - $x1) / ($y2 - $y1)}]
}

# Ports on the top edge: the coil ports lld (TopMetal1) and vcci (TopMetal2) straight
# up from the core's pins over the tank, and vcc (Metal4) up from the core's vcc pin
rect metal6 206 272 226 $top
rect metal7 144.5 272 163.5 $top
rect metal4 286 272 314 $top
strap_current "lld port" metal6 20.0 $stage_ma
strap_current "vcci port" metal7 19.0 $stage_ma
strap_current "vcc port" metal4 28.0 $supply_ma

# Ports on the left edge: rfb, ibias and en out from the core's pins on Metal3
foreach {y1 y2} {71.0 71.9 148.3 149.4 195.2 196.4} {
    rect metal3 $left $y1 -136.0 $y2
}
strap_current "ibias port" metal3 1.1 0.27

# rfout: TopMetal1 from the follower's output pin to the right edge
rect metal6 [expr {$follower_x + 150}] 231 $right 236.5
strap_current "rfout port" metal6 5.5 $follower_ground_ma

# emit: TopMetal1 down from the core's emit pin to the bottom edge
rect metal6 48.5 $bottom 68.6 1.0
strap_current "emit port" metal6 20.1 $stage_ma

# Ground. The gnd pin is a Metal1 to Metal5 plate on the bottom edge, below the core's gnd
# pin, where the core's ground (the references' ballasts and the divider) comes down and
# where an integrator returns Le. The follower's current comes back on a band of its own,
# TopMetal1 and TopMetal2, and drops onto the plate inside the pin, so that no segment
# carries both the follower's current and the core's.
# 29 um wide, under the 30 um that Metal1 to Metal5 allow without slits (Slt.c)
set plate {-19.0 -48.0 10.0 -0.5}
lassign $plate plate_x1 plate_y1 plate_x2 plate_y2
foreach layer {metal1 metal2 metal3 metal4 metal5} {
    rect $layer {*}$plate
}
foreach level {1 2 3 4} {
    rect via$level [expr {$plate_x1 + 0.3}] [expr {$plate_y1 + 1.5}] [expr {$plate_x2 - 0.3}] [expr {$plate_y2 - 0.3}]
}
# Links up into the core's gnd pin (Metal1 to Metal3) and its Metal4 ground strap
foreach layer {metal1 metal2 metal3} {
    rect $layer 0 $plate_y2 10 2.2
}
rect metal4 0 $plate_y2 10 4.0
set pin_top -34.0
set band {-44.0 -15.0}
lassign $band band_y1 band_y2
set band_width [expr {$band_y2 - $band_y1}]
set gnd_bus {469.0 498.0}
lassign $gnd_bus bus_x1 bus_x2
# The band: TopMetal2 from the follower's ground bus to the pin, TopMetal1 beside it
# from the bus to just short of the emit port, joined by TopVia2 along it
rect metal7 $plate_x1 $band_y1 $bus_x2 $band_y2
rect metal7 $bus_x1 $band_y1 $bus_x2 1.0
rect metal6 72.0 $band_y1 $bus_x2 $band_y2
rect metal6 $bus_x1 $band_y1 $bus_x2 1.0
rect via6 72.5 [expr {$band_y1 + 0.5}] [expr {$bus_x2 - 0.5}] [expr {$band_y2 - 0.5}]
# its cuts stop 1.5 um short of the follower's own TopVia2 in its bus
rect via6 [expr {$bus_x1 + 0.5}] [expr {$band_y2 + 1.5}] [expr {$bus_x2 - 0.5}] -1.0
# The landing: TopVia2 to a TopMetal1 pad over the pin, TopVia1 down onto the plate
set landing [list $plate_x1 $band_y1 44.0 $pin_top]
rect metal6 {*}$landing
rect via6 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] 43.5 [expr {$pin_top - 0.5}]
rect via5 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] [expr {$plate_x2 - 0.5}] [expr {$pin_top - 0.5}]

strap_current "follower ground band" metal6 $band_width $follower_ground_ma
strap_current "follower ground band" metal7 $band_width $follower_ground_ma
strap_current "band across the emit port" metal7 $band_width $follower_ground_ma
via_current "band, TopVia2 along it" via6 [cuts via6 72.5 [expr {$band_y1 + 0.5}] [expr {$bus_x2 - 0.5}] [expr {$band_y2 - 0.5}]] $follower_ground_ma
via_current "band onto the landing" via6 [cuts via6 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] 43.5 [expr {$pin_top - 0.5}]] $follower_ground_ma
via_current "landing onto the plate" via5 [cuts via5 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] [expr {$plate_x2 - 0.5}] [expr {$pin_top - 0.5}]] $follower_ground_ma
strap_current "gnd plate" metal5 [expr {$plate_x2 - $plate_x1}] [expr {$follower_ground_ma + $core_ground_ma}]
strap_current "link to the core's gnd pin" metal1 10.0 $core_ground_ma

# Returns (B2), from the kit's LEF figures. The input mirror
# compares the core's ground, where its reference's ballast returns, with Le's return at
# the pin; the sink mirror compares the same core ground with the follower's ground bus.
# So the core's link to the pin lies in both mirrors' loops: its drop at the core's
# ground current is the shared drop, 0.3 mV at most. The follower's band lies in the
# sink mirror's alone, and its drop is printed beside it.
# Core link: Metal1 to Metal3 and Metal4 in parallel from the core's pin to the plate,
# then the plate's five metals from its top to the pin's top edge
set link_m1 [expr {$lef_sheet(metal1) * (2.2 - $plate_y2) / 10.0}]
set link_m23 [expr {$lef_sheet(metal2) * (2.2 - $plate_y2) / 10.0}]
set link_m4 [expr {$lef_sheet(metal4) * (4.0 - $plate_y2) / 10.0}]
set link [parallel $link_m1 $link_m23 $link_m23 $link_m4]
set plate_sheet [parallel $lef_sheet(metal1) $lef_sheet(metal2) $lef_sheet(metal3) $lef_sheet(metal4) $lef_sheet(metal5)]
set plate_ohm [expr {$plate_sheet * ($plate_y2 - $pin_top) / ($plate_x2 - $plate_x1)}]
set shared_ohm [expr {$link + $plate_ohm}]
set shared_mv [expr {$shared_ohm * $core_ground_ma}]
puts [format "shared return: core link %.4f ohm and plate %.4f ohm to the gnd pin, at the core's %.2f mA: %.3f mV (budget 0.3 mV), shared by the input and sink mirrors" \
    $link $plate_ohm $core_ground_ma $shared_mv]
# Follower band: the drop from the bus to the band, along it, across the emit port on
# TopMetal2 alone, and down the landing's cuts
set both [parallel $lef_sheet(metal6) $lef_sheet(metal7)]
set band_ohm [expr {$both * (1.0 - $band_y2 + $band_width / 2.0) / ($bus_x2 - $bus_x1)}]
set band_ohm [expr {$band_ohm + $both * (0.5 * ($bus_x1 + $bus_x2) - 72.0) / $band_width}]
set band_ohm [expr {$band_ohm + $lef_sheet(metal7) * (72.0 - 0.5 * ($plate_x1 + 44.0)) / $band_width}]
set band_ohm [expr {$band_ohm + $lef_cut(via6) / [cuts via6 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] 43.5 [expr {$pin_top - 0.5}]]}]
set band_ohm [expr {$band_ohm + $lef_cut(via5) / [cuts via5 [expr {$plate_x1 + 0.5}] [expr {$band_y1 + 0.5}] [expr {$plate_x2 - 0.5}] [expr {$pin_top - 0.5}]]}]
puts [format "follower return: band %.4f ohm at %.2f mA: %.3f mV, in the sink mirror alone (the follower's ballast takes its path up to its own gnd port)" \
    $band_ohm $follower_ground_ma [expr {$band_ohm * $follower_ground_ma}]]
# The sink's base current is 29.4 uA at most, at slow_hot, in the sparam deck's operating
# point with a 0 V source in sinkb (commit 771c939); tt gives 7.8 uA
set sinkb_ua 29.4
puts [format "sinkb strap: %.1f um of %.1f um Metal2, %.1f ohm, %.2f mV at the sink's %.1f uA of base current, in the sink mirror alone" \
    $sinkb_length $lane $sinkb_ohm [expr {$sinkb_ohm * $sinkb_ua / 1000}] $sinkb_ua]
if {$shared_mv > 0.3} {
    puts "error: the shared return's drop is over its 0.3 mV budget, so no GDS is written"
    quit -noprompt
}

# Current density table, and no GDS while a strap or via array is over its limit
if {[density_table] > 0} {
    puts "error: a strap or via array in the table above is over its current limit, so no GDS is written"
    quit -noprompt
}

# Ports in the schematic's order, each on the macro's edge, with the class and use that
# the abstract gives them
proc macro_pin {name layer x1 y1 x2 y2 class use} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}
macro_pin rfb metal3 $left 71.0 [expr {$left + 2}] 71.9 input signal
macro_pin emit metal6 48.5 $bottom 68.6 [expr {$bottom + 2}] inout signal
macro_pin lld metal6 206 [expr {$top - 2}] 226 $top inout signal
macro_pin vcci metal7 144.5 [expr {$top - 2}] 163.5 $top inout power
macro_pin rfout metal6 [expr {$right - 2}] 231 $right 236.5 output signal
macro_pin ibias metal3 $left 148.3 [expr {$left + 2}] 149.4 input signal
macro_pin en metal3 $left 195.2 [expr {$left + 2}] 196.4 input signal
macro_pin vcc metal4 286 [expr {$top - 2}] 314 $top inout power
macro_pin gnd metal5 $plate_x1 $bottom $plate_x2 [expr {$bottom + 2}] inout ground

gds write miyor_macro.gds
lef write miyor_macro.lef -hide
quit -noprompt
