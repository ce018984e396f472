# Datasheet tables from whole sign-off runs

package require csv
package require json

proc fail {message} {
    puts stderr "datasheet_table: error: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches netlist.tcl]
source [file join $root model extract.tcl]
source [file join $root scripts rst_table.tcl]

if {[llength $argv] < 3} {
    fail "usage: datasheet_table.tcl DOC_DIR REVISION RUN_DIR \[RUN_DIR ...\]"
}
set runs [lassign $argv doc revision]
set output [file join $doc datasheet_rows.rst]
set corners {}

# Name where each configuration's figures come from
proc source_of {config row} {
    if {$row eq "model_s21"} {
        return "model against extraction"
    }
    if {$config eq "miyor_macro"} {
        if {$row eq "model_s21_wiring"} {
            return "model against the macro with wire resistance"
        }
        return [expr {[string match s21* $row] ? "whole macro extracted with wire resistance" : "drawn layout, whole macro"}]
    }
    set blocks {miyor_core core emitter_follower follower}
    if {[dict exists $blocks $config]} {
        set block [dict get $blocks $config]
        return [expr {$row eq "s21" ? "extraction, $block alone listed" : "drawn layout, $block"}]
    }
    return "extraction"
}

# Read the limit and status of every row from the report
proc report_rows {path} {
    set report [json::json2dict [read_text $path]]
    if {![dict exists $report checks spec items]} {
        fail "$path has no spec check"
    }
    set rows {}
    foreach item [dict get $report checks spec items] {
        set text [dict get $item text]
        set limit ""
        regexp {\((at (?:least|most) [^)]+)\)} $text -> limit
        dict set rows [dict get $item name] [list [dict get $item status] $limit $text]
    }

    # Take the stretch rows from the notes, where signoff prints them
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), (met|missed)[^:]*: .*\((at (?:least|most) [^)]+)\)} $note -> name verdict limit]} {
            dict set rows $name [list "stretch, $verdict" $limit $note]
        }
    }
    if {![dict size $rows]} {
        fail "$path has no spec items"
    }
    set goals {}
    if {[dict exists $report checks goals items]} {
        foreach item [dict get $report checks goals items] {
            set value ""
            set limit ""
            regexp {^(\S+) \((at (?:least|most) [^)]+)\)} [dict get $item text] -> value limit
            if {![string is double -strict $value]} {
                fail "$path gives the goal [dict get $item name] as '[dict get $item text]'"
            }
            lappend goals [list [dict get $item name] [dict get $item status] $limit $value]
        }
    }
    return [list [dict get $report name] $rows $goals]
}

# Keep the worst value of a row at each corner, and of its samples apart
proc worse {limit first second} {
    if {$first eq ""} {
        return $second
    }
    if {[string match "at least*" $limit]} {
        return [expr {min($first, $second)}]
    }
    return [expr {max($first, $second)}]
}

set table {}
set order {}
set mismatch_corners {}
set further {}
set further_corners {}
set further_rows {}
foreach run $runs {
    lassign [report_rows [file join $run report.json]] config items goals
    set lines [split [string trim [read_text [file join $run spec values.csv]]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$run/spec/values.csv starts with '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit
        if {![string is double -strict $value]} {
            fail "$run/spec/values.csv gives $row at $where as '$value'"
        }
        if {![dict exists $items $row]} {
            fail "$run/report.json has no item for the row $row"
        }
        lassign [dict get $items $row] status limit
        set column [lindex $where 0]
        if {[string match "*sample*" $where]} {
            set column "mismatch $column"
            if {$column ni $mismatch_corners} {
                lappend mismatch_corners $column
            }
        } elseif {$column ni $corners && $run eq [lindex $runs 0]} {
            lappend corners $column
        } elseif {$column ni $corners} {
            # A later run's own corners go to a table of their own; layout rule
            # counts, which have no unit and no corner bears on, are left out
            if {$unit ne ""} {
                set name "$row ([lindex [dict get $items $row] 1] $unit)"
                if {$column ni $further_corners} {lappend further_corners $column}
                if {$name ni $further_rows} {lappend further_rows $name}
                dict set further $column $name [format %.4g $value]
                set further_config $config
            }
            continue
        }
        set key "$config:$row"
        if {$key ni $order} {
            lappend order $key
            dict set table $key [dict create config $config row $row unit $unit status $status limit $limit]
        }
        set old ""
        if {[dict exists $table $key values $column]} {
            set old [dict get $table $key values $column]
        }
        dict set table $key values $column [worse $limit $old $value]
    }
    foreach goal $goals {
        lassign $goal name status limit value
        set key "$config:$name"
        lappend order $key
        dict set table $key [dict create config $config row "$name (goal)" unit "" status $status limit $limit]
        dict set table $key values spread $value
    }
    puts "datasheet_table: read $run ([llength $lines] lines)"
}

# Write the table
set header [list Row Limit {*}$corners {*}[lmap column $mismatch_corners {
    string cat "Mismatch ([lindex $column 1])"
}] Source Status]
set body {}
foreach key $order {
    set entry [dict get $table $key]
    set unit [dict get $entry unit]
    set cells [list [dict get $entry row] [string trim "[dict get $entry limit] $unit"]]
    if {[dict exists $entry values spread]} {
        lappend cells [format %.4g [dict get $entry values spread]] \
            {*}[lrepeat [expr {[llength $corners] + [llength $mismatch_corners] - 1}] ""]
        lappend cells [expr {[dict get $entry config] eq "miyor_macro" ? "over every corner of the macro and sample" : "over every corner and sample"}] \
            [string map {pass met fail missed} [dict get $entry status]]
        lappend body $cells
        continue
    }
    foreach column [list {*}$corners {*}$mismatch_corners] {
        if {[dict exists $entry values $column]} {
            lappend cells [format %.4g [dict get $entry values $column]]
        } else {
            lappend cells ""
        }
    }
    lappend cells [source_of [dict get $entry config] [dict get $entry row]] \
        [string map {pass met fail missed} [dict get $entry status]]
    lappend body $cells
}
write_table $output [list \
    ".. Generated by scripts/datasheet_table.tcl from the sign-off runs named below; do not edit." "" \
    "Figures of revision $revision from [join [lmap run $runs {string cat "``signoff run signoff/[file tail $run].toml``"}] { and }]." \
    "A corner's figure is the worst of its runs (the vce rows at 2.5 V and three temperatures), and each mismatch column the worst of 16 samples at its corner."] \
    $header $body
puts "datasheet_table: wrote $output with [llength $body] rows"

# Write the rows at a later run's own corners, a corner a line
if {[llength $further_corners]} {
    set body {}
    foreach column $further_corners {
        set cells [list $column]
        foreach name $further_rows {
            lappend cells [expr {[dict exists $further $column $name] ? [dict get $further $column $name] : ""}]
        }
        lappend body $cells
    }
    write_table [file join $doc datasheet_corners.rst] [list \
        ".. Generated by scripts/datasheet_table.tcl from the sign-off runs named below; do not edit." "" \
        "Figures of revision $revision from ``signoff run signoff/$further_config.toml``, at its corners that the table above does not hold."] \
        [list Corner {*}$further_rows] $body
    puts "datasheet_table: wrote [file join $doc datasheet_corners.rst] with [llength $body] corners"
}

# Write the model's parameters at each corner from the model bench's logs
set model_run ""
foreach run $runs {
    if {[file isdirectory [file join $run spec model]]} {
        set model_run $run
    }
}
if {$model_run eq ""} {
    fail "no run among $runs holds the model bench"
}
puts "datasheet_table: model parameters from $model_run, the last run with the model bench"
set names {model_a1 model_a3 model_nf_db model_off_gain wiring_db model_gain_db transistor_s21_db s21_error_db}
set header {Corner "GAIN (a1, V/V)" "CUBIC (a3, 1/V^2)" "NOISE_FIGURE_DB" "OFF_GAIN (V/V)" "Wiring (dB)" "Model gain (dB)" "Transistor S21 (dB)" "Error (dB)"}
set body {}
foreach corner $corners {
    set log [file join $model_run spec model $corner command.log]
    if {![file exists $log]} {
        continue
    }
    set found [printed_values $log]
    set cells [list $corner]
    foreach name $names {
        lappend cells [format %.4g [printed $found $name $log]]
    }
    lappend body $cells
}
if {![llength $body]} {
    fail "$model_run has no model bench log at any of $corners"
}
write_table [file join $doc datasheet_model.rst] [list \
    ".. Generated by scripts/datasheet_table.tcl from the model bench's logs; do not edit." "" \
    "Parameters of revision $revision from the model bench of ``signoff run signoff/[file tail $model_run].toml``."] \
    $header $body
puts "datasheet_table: wrote [file join $doc datasheet_model.rst]"

# Write the turn-on figures at each corner from the dc and function benches' logs
set turn_on_run ""
foreach run $runs {
    if {[file isdirectory [file join $run spec dc]] && [file isdirectory [file join $run spec function]]} {
        set turn_on_run $run
    }
}
if {$turn_on_run eq ""} {
    fail "no run among $runs holds both the dc and the function bench"
}

proc span {values digits} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[format %.${digits}f $low] eq [format %.${digits}f $high]} {
        return [format %.${digits}f $low]
    }
    return [format "%.${digits}f to %.${digits}f" $low $high]
}

set header {Corner "Rail starts after EN, IBIAS first (us)" "Rail starts after IBIAS, EN first (us)"
    "Rail 10 to 90 % (us)" "Peak VCC current (mA)" "Peak over EN-high current" "Least VCC less IBIAS pin (V)"
    "Gain at EN + 1 us from final (dB)"}
set body {}
foreach corner $corners {
    if {[string match "mismatch*" $corner]} {
        continue
    }
    set folders [glob -nocomplain -directory [file join $turn_on_run spec dc] -types d $corner ${corner}_temp_*]
    if {[llength $folders] != 4} {
        fail "dc at $corner has [llength $folders] runs in $turn_on_run, not the corner's own and three temperatures"
    }
    set after_en {}
    set after_ibias {}
    set rises {}
    set peaks {}
    set ratios {}
    set rooms {}
    foreach folder $folders {
        set log [file join $folder command.log]
        set text [read_text $log]
        if {![regexp {EN rise at 7u: vcci starts (\S+) us after it, rises from 10 to 90 % in (\S+) us} $text -> start rise]} {
            fail "$log has no rail timing for the EN rise at 7 us"
        }
        lappend after_en $start
        lappend rises $rise
        if {![regexp {EN rise at 13u: vcci starts (\S+) us after it, rises from 10 to 90 % in (\S+) us} $text -> start rise]} {
            fail "$log has no rail timing for the EN rise at 13 us"
        }
        lappend after_ibias [expr {$start - 1.0}]
        lappend rises $rise
        foreach {edge at} {EN 20u VCC 34u} {
            if {![regexp "$edge rise at $at: vcci starts \\S+ us after it, rises from 10 to 90 % in (\\S+) us" $text -> rise]} {
                fail "$log has no rail timing for the $edge rise at $at"
            }
            lappend rises $rise
        }
        if {![regexp {highest VCC current (\S+) mA} $text -> peak]} {
            fail "$log has no highest VCC current"
        }
        lappend peaks $peak
        set found [printed_values $log]
        lappend ratios [printed $found inrush_ratio $log]
        lappend rooms [printed $found vcc_minus_ibias_transient_v $log]
    }
    set log [file join $turn_on_run spec function $corner run.log]
    if {![regexp -line {^enable_settle_db\s*=\s*(\S+)} [read_text $log] -> settle]} {
        fail "$log has no enable_settle_db"
    }
    lappend body [list $corner [span $after_en 2] [span $after_ibias 2] [span $rises 2] \
        [format %.1f [tcl::mathfunc::max {*}$peaks]] [format %.2f [tcl::mathfunc::max {*}$ratios]] \
        [format %.2f [tcl::mathfunc::min {*}$rooms]] [format %.3f $settle]]
}
write_table [file join $doc datasheet_turn_on.rst] [list \
    ".. Generated by scripts/datasheet_table.tcl from the dc and function benches' logs; do not edit." "" \
    "Figures of revision $revision from the dc and function benches of ``signoff run signoff/[file tail $turn_on_run].toml``." \
    "Each dc figure spans the corner's own run and its three runs at 2.5 V and -40, 27 and 125 C."] \
    $header $body
puts "datasheet_table: wrote [file join $doc datasheet_turn_on.rst]"
