# Model sweeps at every corner

set corners {tt slow_hot slow_cold fast_cold slow_cold_bcs}
set parameter_names {model_a1 model_a3 model_nf_db model_off_gain}
set compression_levels {}
for {set level -40} {$level <= -5} {incr level} {lappend compression_levels $level}
set two_tone_levels {}
for {set level -40} {$level <= -20} {incr level} {lappend two_tone_levels $level}
set iip3_level -30
set ip1db_limit -22.0
set iip3_limit -10.0

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts rst_table.tcl]
set model [file join $root model miyor_lna.sv]
set bench [file join $root model miyor_lna_tb.sv]
set out [file join $root build model_sweeps]
set doc [file join $root doc model_sweeps.rst]
set schematic 0
set logs [dict create]
set run_dir ""
set revision ""

proc fail {message} {
    puts stderr "model_sweeps: $message"
    exit 1
}

# Accept a plain decimal number only. Tcl also reads nan and inf as doubles.
proc is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# read the options
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --schematic {set schematic 1}
        --log {
            if {[llength $arguments] == 0} {fail "--log needs CORNER=FILE or FILE"}
            set arguments [lassign $arguments value]
            if {[regexp {^(\w+)=(.+)$} $value -> corner path]} {
                if {$corner ni $corners} {fail "--log names $corner, which is not one of $corners"}
                dict set logs $corner $path
            } else {
                foreach corner $corners {
                    if {![dict exists $logs $corner]} {dict set logs $corner $value}
                }
            }
        }
        --run {
            if {[llength $arguments] == 0} {fail "--run needs a sign-off run's folder"}
            set arguments [lassign $arguments value]
            set run_dir $value
            foreach corner $corners {
                if {![dict exists $logs $corner]} {
                    dict set logs $corner [file join $value spec model $corner command.log]
                }
            }
        }
        --revision {
            if {[llength $arguments] == 0} {fail "--revision needs a revision"}
            set arguments [lassign $arguments revision]
        }
        --corners {
            set arguments [lassign $arguments value]
            set chosen [split $value ,]
            foreach corner $chosen {
                if {$corner ni $corners} {fail "--corners names $corner, which is not one of $corners"}
            }
            set corners $chosen
        }
        --out {set arguments [lassign $arguments out]}
        --doc {set arguments [lassign $arguments doc]}
        default {
            fail "unknown option $option (use --log \[CORNER=\]FILE, --run DIR, --revision REV, --schematic, --corners A,B, --out DIR, --doc FILE)"
        }
    }
}

# Take one parameter from a bench's output. The bench prints "model_a1 = 6.1"
# and signoff sim repeats it as "model tt: model_a1=6.1, ...", so both forms
# are read and must agree. Any other line that names it is garbled.
proc parameter {text name source} {
    set number {}
    foreach line [split $text \n] {
        if {![regexp "(^|\[\\s,:\])$name\\s*=" $line]} continue
        set value {}
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]
                && [regexp {^[^:=]*:(.*)$} $line -> items]} {
            foreach item [split $items ,] {
                regexp "^\\s*$name=(\\S+)\\s*\$" $item -> value
            }
        }
        if {![is_number $value]} {
            fail "$source has a garbled $name line: $line"
        }
        if {$number ne {} && $value != $number} {fail "$source gives $name as both $number and $value"}
        set number $value
    }
    if {$number eq {}} {fail "$source has no $name line"}
    return $number
}

# Read the parameters of one corner, from a log or from the model bench
proc corner_parameters {corner} {
    global logs schematic parameter_names root
    if {[dict exists $logs $corner]} {
        set source [dict get $logs $corner]
        puts "model_sweeps: $corner parameters from $source"
        if {[catch {open $source} channel]} {fail "cannot read $source"}
        set text [read $channel]
        close $channel
    } else {
        set command [list signoff sim signoff/miyor_macro.toml model --corner $corner --samples 0]
        if {$schematic} {lappend command --schematic}
        set source "the output of [join $command]"
        puts "model_sweeps: [join $command]"
        if {[catch {exec {*}$command << {} 2>@1} text options]} {
            puts $text
            fail "the model bench failed at $corner"
        }
    }
    set values [dict create source $source]
    foreach name $parameter_names {
        dict set values $name [parameter $text $name $source]
    }
    if {[dict get $values model_a1] <= 0} {fail "$source gives model_a1 = [dict get $values model_a1], not a gain"}
    if {[dict get $values model_nf_db] < 0} {fail "$source gives model_nf_db below 0 dB"}
    puts "model_sweeps: $corner a1 [dict get $values model_a1] V/V, a3 [dict get $values model_a3] /V^2,\
          NF [dict get $values model_nf_db] dB, off gain [dict get $values model_off_gain] V/V"
    return $values
}

# Start one model run, compile and then simulate, in the background
proc start_run {key arguments} {
    global out model bench runs
    set options {}
    foreach {name value} $arguments {lappend options -Pmiyor_lna_tb.$name=$value}
    set image [file join $out $key.vvp]
    set channel [open |[list iverilog -g2012 {*}$options -o $image $model $bench 2>@1] r]
    fconfigure $channel -blocking 0
    dict set runs $channel [dict create key $key stage compile image $image text {}]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global runs results running
    dict with runs $channel {append text [read $channel]}
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set run [dict get $runs $channel]
    set runs [dict remove $runs $channel]
    set key [dict get $run key]
    if {[catch {close $channel}] || [dict get $run text] ne {} && [dict get $run stage] eq "compile"} {
        puts [dict get $run text]
        fail "the model run $key failed in its [dict get $run stage] step"
    }
    if {[dict get $run stage] eq "compile"} {
        set next [open |[list vvp -n [dict get $run image] 2>@1] r]
        fconfigure $next -blocking 0
        dict set runs $next [dict replace $run stage simulate text {}]
        fileevent $next readable [list collect $next]
        return
    }

    file delete [dict get $run image]

    # Keep every figure. A line that holds " = " and is not a figure stops
    # the sweep.
    set figures [dict create]
    foreach line [split [dict get $run text] \n] {
        if {[string first " = " $line] < 0} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![is_number $value]} {
            fail "the model run $key printed '$line'"
        }
        dict set figures $name $value
    }
    dict set results $key $figures
    incr running -1
    start_next
}

# Keep at most two runs going
proc start_next {} {
    global queue running
    while {$running < 2 && [llength $queue] > 0} {
        set queue [lassign $queue key arguments]
        incr running
        start_run $key $arguments
    }
    if {$running == 0} {set ::finished 1}
}

proc figure {key name} {
    global results
    if {![dict exists $results $key $name]} {fail "the model run $key printed no $name"}
    return [dict get $results $key $name]
}

# Read every corner's parameters before any run
set parameters [dict create]
foreach corner $corners {
    dict set parameters $corner [corner_parameters $corner]
}
file mkdir $out

# Queue the runs. The noise is left out, because IM3 at -40 dBm a tone would
# lie under the noise of one 100 ns record, and neither figure depends on it.
set queue {}
foreach corner $corners {
    set common [list GAIN [dict get $parameters $corner model_a1] CUBIC [dict get $parameters $corner model_a3] \
                    OFF_GAIN [dict get $parameters $corner model_off_gain] NOISE_FIGURE_DB 0]
    foreach level $compression_levels {
        lappend queue $corner.one.$level [list {*}$common TONE_DBM $level TWO_TONE 0]
    }
    foreach level $two_tone_levels {
        lappend queue $corner.two.$level [list {*}$common TONE_DBM $level TWO_TONE 1]
    }
}
puts "model_sweeps: [expr {[llength $queue] / 2}] model runs, two at a time"
set runs [dict create]
set results [dict create]
set running 0
set finished 0
start_next
vwait finished

# Compression against input power
set summary [dict create]
set channel [open [file join $out compression.csv] w]
puts $channel "corner,pin_dbm,gain_db"
foreach corner $corners {
    set reference [figure $corner.one.[lindex $compression_levels 0] model_gain_db]
    set ip1db {}
    set previous {}
    foreach level $compression_levels {
        set gain [figure $corner.one.$level model_gain_db]
        puts $channel [format "%s,%d,%.4f" $corner $level $gain]
        if {$ip1db eq {} && $gain <= $reference - 1.0} {
            lassign $previous previous_level previous_gain
            set fraction [expr {($previous_gain - ($reference - 1.0)) / ($previous_gain - $gain)}]
            set ip1db [expr {$previous_level + $fraction * ($level - $previous_level)}]
        }
        set previous [list $level $gain]
    }
    dict set summary $corner gain $reference
    dict set summary $corner ip1db $ip1db
    if {$ip1db eq {}} {
        puts "model_sweeps: $corner gain $reference dB, no 1 dB compression up to [lindex $compression_levels end] dBm"
    } else {
        puts [format "model_sweeps: %s gain %.2f dB, IP1dB %.2f dBm" $corner $reference $ip1db]
    }
}
close $channel

# Two tones, and the lower intercept of the two sides
set channel [open [file join $out two_tone.csv] w]
puts $channel "corner,pin_dbm,p2440_dbm,p2450_dbm,p2430_dbm,p2460_dbm,iip3_dbm"
foreach corner $corners {
    foreach level $two_tone_levels {
        set key $corner.two.$level
        set powers {}
        foreach name {model_p2440_dbm model_p2450_dbm model_p2430_dbm model_p2460_dbm} {
            lappend powers [figure $key $name]
        }
        lassign $powers low high low_product high_product
        set iip3 [expr {$level + min($low - $low_product, $high - $high_product) / 2.0}]
        puts $channel [format "%s,%d,%.4f,%.4f,%.4f,%.4f,%.4f" $corner $level {*}$powers $iip3]
        if {$level == $iip3_level} {dict set summary $corner iip3 $iip3}
    }
    puts [format "model_sweeps: %s IIP3 %.2f dBm at %d dBm a tone" $corner [dict get $summary $corner iip3] $iip3_level]
}
close $channel

# Name the runs that gave the parameters
if {$revision ne ""} {
    set commit $revision
} else {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {set commit unknown}
    if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne {}} {
        append commit " with local changes"
    }
}
set groups [dict create]
foreach corner $corners {
    dict lappend groups [dict get $parameters $corner source] $corner
}
set sources {}
dict for {source members} $groups {
    lappend sources "$source ([join $members {, }])"
}
if {[dict size $logs] == 0} {
    set core [expr {$schematic ? "the schematics" : "the macro extracted with wire resistance"}]
    set origin "the model parameters that `signoff sim signoff/miyor_macro.toml model --samples 0` gave on $core\
                at commit $commit, one corner at a time"
} elseif {$run_dir ne ""} {
    set origin "the model parameters that the model bench of a whole signoff run printed\
                (its logs $run_dir/spec/model/CORNER/command.log), at commit $commit"
} else {
    set origin "the model parameters in [join $sources {, }], at commit $commit"
}

# Write the table
set rows {}
foreach corner $corners {
    set gain [format %.2f [dict get $summary $corner gain]]
    set ip1db [dict get $summary $corner ip1db]
    if {$ip1db eq {}} {
        set ip1db_text "above [lindex $compression_levels end]"
        set ip1db_status met
    } else {
        set ip1db_text [format %.2f $ip1db]
        set ip1db_status [expr {$ip1db >= $ip1db_limit ? "met" : "missed"}]
    }
    set iip3 [dict get $summary $corner iip3]
    if {$corner eq "tt"} {
        set iip3_status [expr {$iip3 >= $iip3_limit ? "met" : "missed"}]
    } else {
        set iip3_status "not judged"
    }
    lappend rows [list $corner $gain $ip1db_text $ip1db_status [format %.2f $iip3] $iip3_status]
}
set header [list Corner "Gain (dB)" "IP1dB (dBm)" "IP1dB, at least -22 dBm" "IIP3 (dBm)" "IIP3, at least -10 dBm at tt"]
write_table $doc [list "Model sweeps" "------------" "" \
    "scripts/model_sweeps.tcl wrote this page from $origin." \
    "Each figure comes from the real-number model (model/miyor_lna.sv) in Icarus, without its noise." \
    "IP1dB is taken 1 dB under the gain at [lindex $compression_levels 0] dBm, and IIP3 from the worse side" \
    "of a two-tone run at $iip3_level dBm a tone. The IIP3 goal is a stretch goal at the typical corner only."] \
    $header $rows

puts "model_sweeps: wrote [file join $out compression.csv], [file join $out two_tone.csv] and $doc"
