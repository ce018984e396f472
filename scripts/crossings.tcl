# Run MIYOR at the crossings

set config [lindex $argv 0]
set corners [lrange $argv 1 end]
if {$config eq "" || [llength $corners] == 0} {
    puts stderr "usage: tclsh scripts/crossings.tcl CONFIG CORNER..."
    exit 2
}

# Figures of the table: bench, printed name, label
set figures {
    {sparam s21_min_db "S21 min, 2.40-2.48 GHz (dB)"}
    {sparam s21_max_db "S21 max, 2.40-2.48 GHz (dB)"}
    {sparam s11_max_db "S11 max, 2.40-2.48 GHz (dB)"}
    {sparam k_min "Rollett K min"}
    {sparam delta_max "Rollett delta max"}
    {noise nf_db "NF at 2.44 GHz (dB)"}
    {dc vce_max_on_v "Vce max, EN high (V)"}
    {dc vce_max_off_v "Vce max, EN low (V)"}
    {dc in_ratio "Input current / ratio"}
    {dc sink_ratio "Sink current / ratio"}
    {dc p_mw "Supply power (mW)"}
    {bias_loop pm_deg "Bias loop margin (deg)"}
}
set benches {}
foreach figure $figures {
    if {[lindex $figure 0] ni $benches} {
        lappend benches [lindex $figure 0]
    }
}

set broken {}
set missed {}
set schematic {}
array set value {}

# Run each bench once at each crossing
foreach corner $corners {
    foreach bench $benches {
        puts "crossings: $bench at $corner"
        set status 0
        if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] end]
        }
        set lines [split $output \n]

        # Take the figures of the crossing itself, not the extra at= lines
        set line [lsearch -inline -regexp $lines "^$bench $corner: "]
        if {![regexp "^$bench $corner: (.*)$" $line -> printed]} {
            puts "crossings: $bench at $corner gave no figures (exit $status)"
            puts [join [lrange $lines 0 5] \n]
            lappend broken "$bench at $corner"
            continue
        }
        foreach item [split $printed ,] {
            if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> name number]} {
                set value($corner,$bench.$name) $number
            }
        }

        # Note which cells ran from their schematic
        foreach note [lsearch -all -inline -regexp $lines {^Not a sign-off\. Schematic of }] {
            regexp {^Not a sign-off\. Schematic of ([^;]*);} $note -> cells
            foreach cell [split $cells ", "] {
                if {$cell ne ""} {
                    dict set schematic $cell 1
                }
            }
        }

        # Keep the rows that signoff reports as missed
        set misses [lsearch -all -inline -regexp $lines {^row \S+, missed}]
        foreach miss $misses {
            lappend missed $miss
        }
        if {$status != 0 && [llength $misses] == 0} {
            puts "crossings: $bench at $corner failed (exit $status)"
            lappend broken "$bench at $corner"
        }
    }
}

# Name the source of the table
set drawn {}
foreach cell {miyor_core emitter_follower} {
    if {![dict exists $schematic $cell]} {
        lappend drawn $cell
    }
}
set source [expr {[llength $drawn] ? "extracted [join $drawn { and }]" : "schematic"}]
if {[catch {exec git rev-parse --short HEAD} commit]} {
    set commit unknown
}
if {![catch {exec git status --porcelain -- circuits benches signoff} changes] && $changes ne ""} {
    append commit " with local changes"
}

# Print the table as reStructuredText
set width 30
set column 14
set rule [string repeat = $width]
foreach corner $corners {
    append rule "  [string repeat = $column]"
}
puts ""
puts "make crossings, $source, commit $commit"
puts ""
puts $rule
set header [format "%-${width}s" Figure]
foreach corner $corners {
    append header [format "  %-${column}s" $corner]
}
puts $header
puts $rule
foreach figure $figures {
    lassign $figure bench name label
    set row [format "%-${width}s" $label]
    foreach corner $corners {
        if {[info exists value($corner,$bench.$name)]} {
            set cell $value($corner,$bench.$name)
        } else {
            set cell failed
        }
        append row [format "  %-${column}s" $cell]
    }
    puts $row
}
puts $rule
puts ""

# Report misses and runs that gave nothing
foreach miss $missed {
    puts "crossings: $miss"
}
foreach run $broken {
    puts "crossings: no figures from $run"
}
if {[llength $broken] > 0} {
    puts "crossings: [llength $broken] runs failed"
    exit 1
}
if {[llength $missed] > 0} {
    puts "crossings: [llength $missed] rows missed"
    exit 1
}
puts "crossings: every row held"
