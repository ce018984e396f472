# Current density of straps and via arrays

# Limits of the SG13G2 process specification, section "Maximum Current Densities"
# (11 years at 105 C): mA per um of width for the metals, mA a cut for the vias
array set density_limit {
    metal1 1.0 metal2 2.0 metal3 2.0 metal4 2.0 metal5 2.0 metal6 15.0 metal7 16.0
    via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4 via6 10.0
}
set density_target 0.7
set density_rows {}

# Highest currents of the dc bench in mA at fast_cold and 2.5 V, for every script's
# straps: the supply (14.98 mA) and the input stage with the cascode (4.97 mA) at 125 C
# with both blocks extracted (make signoff at commit 771c939), and from the schematic
# the divider at -40 C, the helper's feed, the follower's sink at 125 C (8.13 mA) and
# its bleed at its most, 2 V over 5 kohm
set supply_ma 15.0
set stage_ma 4.97
set divider_ma 1.52
set ibias_ma 0.27
set helper_ma 0.4
set sink_ma 8.2
set bleed_ma 0.4

# Ground returns: the core's tie beside the reference carries IBIAS with the bleed, the
# enable and the ramp copy; the core's gnd pin adds the divider and the helper; the
# follower's ground bus carries its sink and bleed
set reference_tie_ma [expr {$ibias_ma + 0.2 + 0.05}]
set core_ground_ma [expr {$divider_ma + $helper_ma + $reference_tie_ma}]
set follower_ground_ma [expr {$sink_ma + $bleed_ma}]

# Sheet and cut resistances of the kit's LEF in ohm, for the path estimates that
# extraction leaves out
array set lef_sheet {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103 metal6 0.021 metal7 0.0145}
array set lef_cut {via1 20.0 via2 20.0 via3 20.0 via4 20.0 via5 4.0 via6 2.2}

proc parallel {args} {
    set g 0.0
    foreach r $args {
        set g [expr {$g + 1.0 / $r}]
    }
    return [expr {1.0 / $g}]
}

# Sheet resistance of each metal at tt in ohm a square (the kit's Magic extraction)
array set sheet_ohm {
    metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011
}

# Cut size, space and border of each via layer in Magic's GDS output, and for via1 to via4
# the wider space that Magic uses in an array more than 1.42 um across both ways
array set cut_rule {
    via1 {0.19 0.22 0.005 0.29} via2 {0.19 0.22 0.005 0.29} via3 {0.19 0.22 0.005 0.29}
    via4 {0.19 0.22 0.005 0.29} via5 {0.42 0.42 0.1 0.42} via6 {0.9 1.06 0.5 1.06}
}

# Count the cuts that Magic writes for a via rectangle
proc cuts {layer x1 y1 x2 y2} {
    lassign $::cut_rule($layer) size space border large_space
    if {$x2 - $x1 > 1.42 && $y2 - $y1 > 1.42} {
        set space $large_space
    }
    set count 1
    foreach length [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set count [expr {$count * int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    }
    return $count
}

# Record a strap of the given width, or a via array of the given cuts, with its current
proc strap_current {name layer width current_ma} {
    set limit [expr {$::density_limit($layer) * $width}]
    lappend ::density_rows [list $name $layer [format "%.2f um" $width] $current_ma $limit]
}

# Record a strap drawn in several metals joined by vias along it, with the current shared
# between them as their conductance. One width serves for every metal, or each has its own.
proc stacked_current {name layers widths current_ma} {
    if {[llength $widths] == 1} {
        set widths [lrepeat [llength $layers] $widths]
    }
    set conductance 0.0
    foreach layer $layers width $widths {
        set conductance [expr {$conductance + $width / $::sheet_ohm($layer)}]
    }
    foreach layer $layers width $widths {
        strap_current $name $layer $width [expr {$current_ma * $width / $::sheet_ohm($layer) / $conductance}]
    }
}

proc via_current {name layer count current_ma} {
    set limit [expr {$::density_limit($layer) * $count}]
    lappend ::density_rows [list $name $layer "$count cuts" $current_ma $limit]
}

# Print the table and return how many rows are over their limit
proc density_table {} {
    set over 0
    puts [format "current density: %-34s %-7s %-11s %9s %9s %6s" strap layer size "I (mA)" "max (mA)" ratio]
    foreach row $::density_rows {
        lassign $row name layer size current limit
        set ratio [expr {$current / $limit}]
        set mark ""
        if {$ratio > 1.0} {
            set mark " over the limit"
            incr over
        } elseif {$ratio > $::density_target} {
            set mark " over the design target"
        }
        puts [format "current density: %-34s %-7s %-11s %9.2f %9.2f %6.2f%s" $name $layer $size $current $limit $ratio $mark]
    }
    return $over
}
