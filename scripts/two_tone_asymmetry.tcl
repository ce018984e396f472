# Two-tone asymmetry of MIYOR at tt

set view schematic
if {[lindex $argv 0] eq "--extracted"} {
    set view extracted
    set argv [lrange $argv 1 end]
}
set chosen $argv
set jobs 2
set root [pwd]
set work [file join $root build two_tone_asymmetry $view]

# Name the probed nets of each view
set nets [dict create \
    input xdut.m1 base xdut.rfb emitter xdut.emit rail xdut.vcci tank xdut.tank \
    collector xdut.xmacro.xcore.casc]
if {$view eq "schematic"} {
    dict set nets midpoint xdut.xmacro.xcore.xbias.fmid
    dict set nets line xdut.xmacro.xcore.xbias.bline
} else {
    dict set nets midpoint xdut.xmacro.xcore.xbias_fmid
    dict set nets line xdut.xmacro.xcore.xbias_bline
}

# Build the diagnostic elements
# A series trap of 253 nH and 1 nF is a short at the 10 MHz tone spacing, blocks
# DC, and stays above 3.9 kohm inductive in band. The 4.89 GHz trap of 10.6 nH
# and 0.1 pF is near -500 ohm in band, so it loads the match only a little.
proc trap {name net inductance capacitance} {
    return [list "l$name $net $name.a $inductance" "c$name $name.a $name.b $capacitance" \
        "r$name $name.b 0 0.5"]
}
proc trap_10m {name net} {
    return [trap $name $net 253.3n 1n]
}
proc trap_2h {name net {reference 0}} {
    set lines [trap $name $net 10.59n 0.1p]
    if {$reference ne "0"} {
        lset lines 2 "r$name $name.b $reference 0.5"
    }
    return $lines
}

# List the variants, one bench-side change each
# The DC-block variants put 25 or 100 pF beside the 5.4 pF Cdc.
set variants [list \
    base {} \
    midpoint_bypass [list "cdiag_mid [dict get $nets midpoint] 0 1u"] \
    base_trap_10m [trap_10m diag_base [dict get $nets base]] \
    input_trap_10m [trap_10m diag_input [dict get $nets input]] \
    line_trap_10m [trap_10m diag_line [dict get $nets line]] \
    emitter_trap_10m [trap_10m diag_emitter [dict get $nets emitter]] \
    rail_trap_10m [trap_10m diag_rail [dict get $nets rail]] \
    base_trap_2h [trap_2h diag_base2 [dict get $nets base]] \
    collector_trap_2h [trap_2h diag_collector2 [dict get $nets collector]] \
    tank_trap_2h [trap_2h diag_tank2 [dict get $nets tank] [dict get $nets rail]] \
    dc_block_30p [list "cdiag_block rfin [dict get $nets input] 25p"] \
    dc_block_100p [list "cdiag_block rfin [dict get $nets input] 100p"] \
]
if {[llength $chosen] == 0} {
    set chosen [dict keys $variants]
}
foreach name $chosen {
    if {![dict exists $variants $name]} {
        puts stderr "two-tone: no variant $name; known: [dict keys $variants]"
        exit 2
    }
}

# Probes: label, expression, frequency
set probes {
    {tank_2430 v(xdut.tank) 2.43e9}
    {tank_2440 v(xdut.tank) 2.44e9}
    {tank_2450 v(xdut.tank) 2.45e9}
    {tank_2460 v(xdut.tank) 2.46e9}
    {vbe_10m v(xdut.rfb)-v(xdut.emit) 10e6}
    {vbe_4890 v(xdut.rfb)-v(xdut.emit) 4.89e9}
    {base_10m v(xdut.rfb) 10e6}
    {emitter_10m v(xdut.emit) 10e6}
    {rail_10m v(xdut.vcci) 10e6}
}

# Run the bench once through signoff for its deck
set flags [list --corner tt --samples 0]
if {$view eq "schematic"} {
    lappend flags --schematic
} elseif {![file exists build/layout/miyor_core.gds]} {
    puts stderr "two-tone: build/layout/miyor_core.gds is missing; run make layout"
    exit 1
}
puts "two-tone: iip3 at tt through signoff ($view core)"
set source [file join $root build signoff miyor.sim.iip3 spec iip3 tt]
file delete -force $source
catch {exec signoff sim signoff/miyor.toml iip3 {*}$flags 2>@1} output
if {![file exists $source/run.sp] || ![file exists $source/run.log]
        || ![regexp {iip3: \S+ dBm from 2.43 GHz} [exec cat $source/run.log]]} {
    puts "two-tone: signoff left no complete iip3 run"
    puts $output
    exit 1
}
set file [open $source/run.sp]
set bench [read $file]
close $file
set file [open $source/cells.spice]
set cells [read $file]
close $file

# Check that every probed net exists in the netlist
foreach {key net} $nets {
    set leaf [lindex [split $net .] end]
    if {![regexp "\\m$leaf\\M" $bench$cells]} {
        puts "two-tone: net $net is not in the $view netlist"
        exit 1
    }
}

# Replace one anchor line of the deck, which must occur exactly once
proc replace_line {text anchor lines} {
    set all [split $text \n]
    set found [lsearch -all -exact $all $anchor]
    if {[llength $found] != 1} {
        error "the deck has [llength $found] lines \"$anchor\""
    }
    return [join [lreplace $all $found $found {*}$lines] \n]
}

# Write one variant's deck
proc write_deck {name elements} {
    global bench cells work probes
    set deck $bench
    set deck [replace_line $deck "rsrc src rfin 50" \
        [list "vac src srcac dc 0 ac 1" "rsrc srcac rfin 50"]]
    set deck [replace_line $deck ".control" [concat $elements [list ".control"]]]
    set deck [replace_line $deck "save v(src) v(rfout)" \
        [list "save v(src) v(rfout) v(xdut.tank) v(xdut.rfb) v(xdut.emit) v(xdut.vcci)"]]

    # Probe the tank, base and rail, then take the small-signal gain
    # The probes get measure names of their own, because a failed meas would
    # otherwise leave the previous probe's value in place.
    set lines {}
    set index 0
    foreach probe $probes {
        lassign $probe label expression frequency
        lappend lines "let pcos = ($expression)*cos(2*pi*$frequency*time)" \
            "let psin = ($expression)*sin(2*pi*$frequency*time)" \
            "meas tran probe${index}_cos integ pcos from=\$&tfirst to=\$&tstop" \
            "meas tran probe${index}_sin integ psin from=\$&tfirst to=\$&tstop" \
            "let amplitude = 2*sqrt(probe${index}_cos^2 + probe${index}_sin^2)/(tstop - tfirst)" \
            "echo \"probe: $label \$&amplitude\""
        incr index
    }
    lappend lines "ac lin 4 2.43e9 2.46e9" \
        "let gain = db(2*v(rfout))" \
        "echo gain: \$&gain" \
        ".endc"
    set deck [replace_line $deck ".endc" $lines]

    set directory [file join $work $name]
    file delete -force $directory
    file mkdir $directory
    foreach {target text} [list run.sp $deck cells.spice $cells] {
        set file [open [file join $directory $target] w]
        puts -nonewline $file $text
        close $file
    }
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory
    return $directory
}

# Run the variants, two at a time
set env(PDK) ihp-sg13g2
set queue $chosen
set running 0
set failed {}
proc finish {name channel} {
    global running failed
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failed $name
        puts "two-tone: $name failed: [lindex [split $message \n] 0]"
    } else {
        puts "two-tone: $name done"
    }
    incr running -1
}
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $jobs} {
        set queue [lassign $queue name]
        if {[catch {write_deck $name [dict get $variants $name]} directory]} {
            puts "two-tone: $name has no deck: $directory"
            lappend failed $name
            continue
        }
        puts "two-tone: running $name ($view core)"
        set channel [open |[list sh -c "cd '$directory' && exec ngspice -b run.sp > run.log 2>&1"] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $name $channel]
        incr running
    }
    if {$running > 0} {
        vwait running
    }
}

# Read the figures of each run
set columns {p2440 im3_low im3_high split iip3_low iip3_high tank_split vbe_10m vbe_4890 base_10m emitter_10m rail_10m gain_2430 gain_2460}
set rows {}
foreach name $chosen {
    if {$name in $failed} {
        continue
    }
    set file [open [file join $work $name run.log]]
    set log [read $file]
    close $file
    set row [dict create]
    foreach {key frequency} {p2440 2.44e9 p2450 2.45e9 im3_low 2.43e9 im3_high 2.46e9} {
        if {[regexp "iip3: $frequency Hz at the load, (\\S+) dBm" $log -> value]} {
            dict set row $key $value
        }
    }
    if {[regexp {iip3: (\S+) dBm from 2.43 GHz, (\S+) dBm from 2.46 GHz} $log -> low high]} {
        dict set row iip3_low $low
        dict set row iip3_high $high
    }
    foreach probe $probes {
        set label [lindex $probe 0]
        if {[regexp "probe: $label (\\S+)" $log -> value]} {
            dict set row $label $value
        }
    }
    set number {[-+0-9.eE]+}
    if {[regexp "gain: ($number) ($number) ($number) ($number)" $log -> g2430 g2440 g2450 g2460]} {
        dict set row gain_2430 $g2430
        dict set row gain_2460 $g2460
    }
    set needed {p2440 im3_low im3_high iip3_low iip3_high tank_2430 tank_2440 tank_2450
        tank_2460 vbe_10m vbe_4890 base_10m emitter_10m rail_10m gain_2430 gain_2460}
    set missing {}
    foreach key $needed {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            lappend missing $key
        }
    }
    if {[llength $missing] > 0} {
        puts "two-tone: $name printed no $missing; see [file join $work $name run.log]"
        lappend failed $name
        continue
    }

    # Derive the splits: load in dB, tank in dBc, probes in mV
    dict set row split [expr {[dict get $row im3_low] - [dict get $row im3_high]}]
    set low [expr {20*log10([dict get $row tank_2430]/[dict get $row tank_2440])}]
    set high [expr {20*log10([dict get $row tank_2460]/[dict get $row tank_2450])}]
    dict set row tank_split [expr {$low - $high}]
    foreach key {vbe_10m vbe_4890 base_10m emitter_10m rail_10m} {
        dict set row $key [expr {1e3*[dict get $row $key]}]
    }
    lappend rows $name $row
}

# Print the table
puts ""
puts "IIP3 bench at tt, $view core; powers at the load in dBm, IM3 split in dB,"
puts "tank split in dB of dBc, probe amplitudes in mV, small-signal gain in dB"
set header [format "| %-18s |" variant]
foreach column $columns {
    append header [format " %9s |" $column]
}
puts $header
puts "|[string repeat - 20]|[string repeat "[string repeat - 11]|" [llength $columns]]"
foreach {name row} $rows {
    set line [format "| %-18s |" $name]
    foreach column $columns {
        append line [format " %9.3f |" [dict get $row $column]]
    }
    puts $line
}
if {[llength $failed] > 0} {
    puts "two-tone: failed: $failed"
    exit 1
}
