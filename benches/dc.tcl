# MIYOR DC operating point, enabled and disabled

proc fail {message} {
    puts stderr "dc: error: $message"
    exit 1
}

source [file join [file dirname [info script]] netlist.tcl]

proc probe {net} {
    if {$net eq "0"} {
        return 0
    }
    return "v($net)"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)

# Write the bench around the macro
set netlist [netlist_lines $env(SIGNOFF_NETLIST)]
puts "read [llength $netlist] lines of $env(SIGNOFF_NETLIST)"
set circuit [file join $work dc_circuit.sp]
write_text $circuit "* MIYOR DC bench circuit
.include $env(SIGNOFF_NETLIST)
[follower_include $netlist $root].include $root/benches/ibias_source.sp
.include $root/benches/supply.sp
.include $root/circuits/coil.sp
.include $root/circuits/miyor.sp

* feed VCC and IBIAS, each through a 0 V source
xsup vdd vccpin supply
vicc vccpin vcc 0
xib vdd ibiaspin ibias_source
viib ibiaspin ibias 0

* EN high, low for 8 us, high again, then low, and VCC down and up in 100 ns
* ramps with EN low
vdd vdd 0 pwl(0 {vdd} 16u {vdd} 16.1u 0 17u 0 17.1u {vdd})
ven enable 0 pwl(0 {vlogic} 1u {vlogic} 1.0001u 0 9u 0 9.0001u {vlogic} 12u {vlogic} 12.0001u 0)
ren enable en 1k

* terminate both RF ports
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en vcc 0 miyor
"

# Find the core and the follower in the simulated hierarchy
lassign [netlist_parse [netlist_lines $circuit]] top cells
set instances [netlist_walk $cells $top]
foreach cell {miyor_core emitter_follower} {
    set matches [lmap entry $instances {expr {[dict get $entry cell] eq $cell ? $entry : [continue]}}]
    if {[llength $matches] != 1} {
        fail "[llength $matches] instances of $cell in the bench, not one"
    }
    set block($cell) [lindex $matches 0]
    puts "$cell is [dict get $block($cell) path]"
}
set core [dict get $block(miyor_core) path]
set follower [dict get $block(emitter_follower) path]
set core_port [dict get $block(miyor_core) ports]
set follower_port [dict get $block(emitter_follower) ports]

# Collect every npn13G2 and kit resistor, and set the dummies apart
set npn {}
set dummies 0
set resistors {}
foreach entry $instances {
    if {![dict get $entry leaf]} {
        continue
    }
    set cell [dict get $entry cell]
    if {$cell eq "npn13g2"} {
        set nets [dict get $entry nets]
        if {[llength $nets] < 3} {
            fail "[dict get $entry path] has [llength $nets] nodes"
        }
        if {[lsearch -exact -not $nets 0] < 0} {
            incr dummies
            continue
        }
        lappend npn $entry
    } elseif {$cell in {rsil rppd rhigh}} {
        lappend resistors $entry
    }
}
if {![llength $npn]} {
    fail "no npn13G2 in the simulated netlist"
}

# Find the helper, whose base is on IBIAS, and the bias line at its emitter
set helpers {}
foreach entry $npn {
    if {[string match "$core.*" [dict get $entry path]] && [lindex [dict get $entry nets] 1] eq [dict get $core_port ibias]} {
        lappend helpers $entry
    }
}
if {[llength $helpers] != 1} {
    fail "[llength $helpers] npn13G2 in the core with the base on ibias, not one helper"
}
lassign [dict get [lindex $helpers 0] nets] helper_collector - bias_line
puts "helper [dict get [lindex $helpers 0] path], collector $helper_collector, bias line $bias_line"

# Take the reference's base, fed from the bias line through one resistor
set reference_bases {}
foreach entry $resistors {
    lassign [dict get $entry nets] first second
    if {$first eq $bias_line} {
        lappend reference_bases $second
    } elseif {$second eq $bias_line} {
        lappend reference_bases $first
    }
}

# Sort the units into blocks by their nets
set counts {}
set follower_bases {}
set follower_emitters {}
foreach entry $npn {
    lassign [dict get $entry nets] collector base emitter
    set path [dict get $entry path]
    if {[string match "$core.*" $path]} {
        if {$emitter eq [dict get $core_port emit]} {
            set name input
        } elseif {$collector eq [dict get $core_port tank]} {
            set name cascode
        } elseif {$base eq [dict get $core_port ibias]} {
            set name helper
        } elseif {$emitter eq $helper_collector} {
            set name diode
        } elseif {$base in $reference_bases} {
            set name reference
        } else {
            set name other
        }
    } elseif {[string match "$follower.*" $path]} {
        if {$base eq [dict get $follower_port sinkb]} {
            set name sink
        } elseif {$collector eq [dict get $follower_port vcci]} {
            set name follower
            lappend follower_bases $base
            lappend follower_emitters $emitter
        } else {
            set name other
        }
    } else {
        set name other
    }
    if {$name eq "other"} {
        puts "$path (c $collector, b $base, e $emitter) fits no block, so only its Vce is judged"
    }
    dict set unit_name $path $name
    dict incr counts $name
}
puts "npn13G2 found: [join [lmap {name count} $counts {list $name $count}] {, }], and $dummies dummies"
foreach name {input sink follower} {
    if {![dict exists $counts $name]} {
        fail "no npn13G2 of the $name block found"
    }
}
set follower_bases [lsort -unique $follower_bases]
set follower_emitters [lsort -unique $follower_emitters]
if {[llength $follower_bases] != 1 || [llength $follower_emitters] != 1} {
    fail "the follower's units have bases $follower_bases and emitters $follower_emitters, not one of each"
}
set follower_base [lindex $follower_bases 0]
set follower_emitter [lindex $follower_emitters 0]
puts "follower base $follower_base, emitter $follower_emitter"

# Save the terminals and currents that are read
set saves [list vdd vcc ibias i(vicc) i(viib)]
foreach net [list $helper_collector $bias_line $follower_base $follower_emitter] {
    if {$net ne "0"} {
        lappend saves $net
    }
}
set save_lines [list "save [join $saves]"]
foreach entry $npn {
    lassign [dict get $entry nets] collector base emitter
    set device "@q.[dict get $entry path].qnpn13g2"
    set line "save"
    foreach net [lsort -unique [list $collector $base $emitter]] {
        if {$net ne "0"} {
            append line " $net"
        }
    }
    lappend save_lines "$line $device\[ic\] $device\[ib\]"
}
# The kit's resistor subcircuits hold one r3_cmc device, nr1, whose ibody is the body current.
foreach entry $resistors {
    lappend save_lines "save @n.[dict get $entry path].nr1\[ibody\]"
}

# Read each npn13G2 at the end of both phases, with its drift over the last 0.5 us
set read_lines {}
set index 0
foreach entry $npn {
    incr index
    lassign [dict get $entry nets] collector base emitter
    set device "@q.[dict get $entry path].qnpn13g2"
    lappend read_lines "let vce = [probe $collector] - [probe $emitter]" \
        "let ic = $device\[ic\]" \
        "let ib = $device\[ib\]" \
        "let q${index}_vce_on = vce\[on\]" \
        "let q${index}_vce_off = vce\[off\]" \
        "let q${index}_vce_peak = vecmax(vce)" \
        "let q${index}_vce_peak_conducting = vecmax(vce*(ic ge 1u))" \
        "let q${index}_vcb_peak = vecmax([probe $collector] - [probe $base])" \
        "let q${index}_drift_on = 1e3*abs(vce\[on\] - vce\[on_early\])" \
        "let q${index}_drift_off = 1e3*abs(vce\[off\] - vce\[off_early\])" \
        "let q${index}_ic_on = ic\[on\]" \
        "let q${index}_ib_on = ib\[on\]" \
        "let veb = [probe $emitter] - [probe $base]" \
        "let q${index}_veb = vecmax(veb)" \
        "let q${index}_veb_en_fall = vecmax(veb*(time ge 1u)*(time lt 9u))" \
        "let q${index}_veb_en_rise = vecmax(veb*(time ge 9u)*(time lt 12u))" \
        "let q${index}_veb_supply = vecmax(veb*(time ge 12u))" \
        "print q${index}_vce_on q${index}_vce_off q${index}_drift_on q${index}_drift_off q${index}_ic_on q${index}_ib_on" \
        "print q${index}_vce_peak q${index}_vce_peak_conducting q${index}_vcb_peak q${index}_veb q${index}_veb_en_fall q${index}_veb_en_rise q${index}_veb_supply"
}
set index 0
foreach entry $resistors {
    incr index
    lappend read_lines "let r${index}_i_on = @n.[dict get $entry path].nr1\[ibody\]\[on\]" "print r${index}_i_on"
}

# Write the deck
set deck [file join $work dc.sp]
write_text $deck "MIYOR DC operating point, enabled and disabled
.include $env(SIGNOFF_HEADER)
.include $circuit

* Gear integration and a tight charge tolerance: without them the step collapses
* on an npn13G2's self-heating node when EN rises onto the switched-off macro.
.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set numdgt=10

* save the terminals and currents that are read
[join $save_lines "\n"]

* Run each disabled phase for 4 us or more. The rhigh pull-up charges the rail
* switch's gate slowly, so the rail needs about 3 us to collapse.
tran 5n 20u

* find the end of each enabled and disabled phase, and 0.5 us before it
let on = floor(mean(time le 1u)*length(time) + 0.5) - 1
let off = floor(mean(time le 9u)*length(time) + 0.5) - 1
let restart = floor(mean(time le 12u)*length(time) + 0.5) - 1
let on_early = floor(mean(time le 0.5u)*length(time) + 0.5) - 1
let off_early = floor(mean(time le 8.5u)*length(time) + 0.5) - 1

* read the supplies, the helper and the follower
let vdd_on = v(vdd)\[on\]
let ibias_on = v(ibias)\[on\]
let icc_on = i(vicc)\[on\]
let icc_drift = 1e6*abs(i(vicc)\[on\] - i(vicc)\[on_early\])
let icc_off = i(vicc)\[off\]
let icc_restart = i(vicc)\[restart\]
let iib_on = i(viib)\[on\]
let vce_helper = [probe $helper_collector]\[on\] - [probe $bias_line]\[on\]
let vbc_helper = v(ibias)\[on\] - [probe $helper_collector]\[on\]
let vcc_minus_ibias = v(vcc)\[on\] - v(ibias)\[on\]
let vbe_follower_off = [probe $follower_base]\[off\] - [probe $follower_emitter]\[off\]
print vdd_on ibias_on icc_on icc_drift icc_off icc_restart iib_on
print vce_helper vbc_helper vcc_minus_ibias vbe_follower_off

* read every npn13G2 and resistor
[join $read_lines "\n"]
.endc
.end
"
puts "deck written with [llength $npn] npn13G2 and [llength $resistors] resistors"
set log [simulate $deck]

# Read every printed value, and refuse one that is missing or not a number
set values {}
foreach line [split [read_text $log] "\n"] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        dict set values $name $value
    }
}
proc value {name} {
    global values log
    if {![dict exists $values $name]} {
        fail "ngspice printed no $name; see $log"
    }
    set value [dict get $values $name]
    if {![regexp {^[-+]?[0-9.]+(e[-+]?[0-9]+)?$} $value]} {
        fail "ngspice printed $name as $value; see $log"
    }
    return $value
}

# Take Vce over both phases and sum the currents of each block
set vce_max_on_v -10
set vce_max_off_v -10
set vce_drift_on_mv 0
set vce_drift_off_mv 0
foreach name {input cascode reference helper diode follower sink other} {
    set ic($name) 0
    set ib($name) 0
}
set index 0
foreach entry $npn {
    incr index
    set path [dict get $entry path]
    set vce_on [value q${index}_vce_on]
    set vce_off [value q${index}_vce_off]
    set name [dict get $unit_name $path]
    set ic($name) [expr {$ic($name) + [value q${index}_ic_on]}]
    set ib($name) [expr {$ib($name) + [value q${index}_ib_on]}]
    if {$vce_on > $vce_max_on_v} {
        set vce_max_on_v $vce_on
        set worst_on $path
    }
    if {$vce_off > $vce_max_off_v} {
        set vce_max_off_v $vce_off
        set worst_off $path
    }
    set vce_drift_on_mv [expr {max($vce_drift_on_mv, [value q${index}_drift_on])}]
    set vce_drift_off_mv [expr {max($vce_drift_off_mv, [value q${index}_drift_off])}]
}
puts "highest Vce with EN high at $worst_on, with EN low at $worst_off"
set vce_max_v [expr {max($vce_max_on_v, $vce_max_off_v)}]

# Take the highest Vce and Vcb over the whole run, the EN and VCC transitions included:
# Vce at any time, Vce while the collector carries 1 uA or more, and Vcb
foreach {figure suffix words} {
    vce_transient_max_v vce_peak "Vce"
    vce_conducting_max_v vce_peak_conducting "Vce at 1 uA or more"
    vcb_transient_max_v vcb_peak "Vcb"
} {
    set $figure -10
    set index 0
    foreach entry $npn {
        incr index
        set peak [value q${index}_$suffix]
        if {$peak > [set $figure]} {
            set $figure $peak
            set worst_peak [dict get $entry path]
        }
    }
    puts [format "highest %s over the whole transient %.3f V at %s (%s)" \
        $words [set $figure] $worst_peak [dict get $unit_name $worst_peak]]
    array unset block_peak
    set index 0
    foreach entry $npn {
        incr index
        set name [dict get $unit_name [dict get $entry path]]
        set peak [value q${index}_$suffix]
        if {![info exists block_peak($name)] || $peak > $block_peak($name)} {
            set block_peak($name) $peak
        }
    }
    puts "highest $words of each block: [join [lmap name [lsort [array names block_peak]] {
        format "%s %.3f V" $name $block_peak($name)}] {, }]"
}

# Take the highest reverse emitter-base voltage over the whole run
set veb_reverse_max_v -10
set index 0
foreach entry $npn {
    incr index
    set veb [value q${index}_veb]
    if {$veb > $veb_reverse_max_v} {
        set veb_reverse_max_v $veb
        set worst_veb $index
        set worst_veb_path [dict get $entry path]
    }
}
puts [format "highest reverse emitter-base voltage %.3f V at %s (%s): %.3f V after EN falls, %.3f V after EN rises, %.3f V over the VCC ramps" \
    $veb_reverse_max_v $worst_veb_path [dict get $unit_name $worst_veb_path] \
    [value q${worst_veb}_veb_en_fall] [value q${worst_veb}_veb_en_rise] [value q${worst_veb}_veb_supply]]
foreach name {input cascode reference helper diode follower sink other} {
    set veb_block($name) -10
}
set index 0
foreach entry $npn {
    incr index
    set name [dict get $unit_name [dict get $entry path]]
    set veb_block($name) [expr {max($veb_block($name), [value q${index}_veb])}]
}
puts "highest reverse emitter-base voltage of each block: [join [lmap name [array names veb_block] {
    expr {$veb_block($name) > -10 ? [format "%s %.3f V" $name $veb_block($name)] : [continue]}}] {, }]"

# Hold each resistor's current against the kit's limit for its width
set limit_ma_per_um {rsil 2.0 rppd 1.2 rhigh 0.6}
set res_current_ratio_max -1
set index 0
foreach entry $resistors {
    incr index
    set parameters [dict get $entry parameters]
    if {![dict exists $parameters w]} {
        fail "[dict get $entry path] has no w"
    }
    set width_um [expr {1e6 * [spice_number [dict get $parameters w]]}]
    set copies 1
    if {[dict exists $parameters m]} {
        set copies [spice_number [dict get $parameters m]]
    }
    set limit_ma [expr {[dict get $limit_ma_per_um [dict get $entry cell]] * $width_um * $copies}]
    set current_ma [expr {1e3 * abs([value r${index}_i_on])}]
    set ratio [expr {$current_ma / $limit_ma}]
    if {$ratio > $res_current_ratio_max} {
        set res_current_ratio_max $ratio
        set worst_resistor [format "%s (%s, w %.3g um) carries %.4g mA against %.4g mA" \
            [dict get $entry path] [dict get $entry cell] $width_um $current_ma $limit_ma]
    }
}
if {![llength $resistors]} {
    fail "no kit resistor in the simulated netlist"
}
puts "highest resistor current: $worst_resistor"

# Work out the figures, with the input and sink against their mirror ratios to IBIAS
set vdd_on [value vdd_on]
set iib_on [value iib_on]
set icc_on [value icc_on]
set figures [list \
    vce_max_v $vce_max_v \
    vce_max_on_v $vce_max_on_v \
    vce_max_off_v $vce_max_off_v \
    vce_drift_on_mv $vce_drift_on_mv \
    vce_drift_off_mv $vce_drift_off_mv \
    vce_transient_max_v $vce_transient_max_v \
    vce_conducting_max_v $vce_conducting_max_v \
    vcb_transient_max_v $vcb_transient_max_v \
    veb_reverse_max_v $veb_reverse_max_v \
    p_mw [expr {1e3 * $vdd_on * ($icc_on + $iib_on)}] \
    icc_drift_ua [value icc_drift] \
    ibias_ua [expr {1e6 * $iib_on}] \
    i_in_ma [expr {1e3 * $ic(input)}] \
    in_ratio [expr {$ic(input) / (17.5 * $iib_on)}] \
    i_sink_ma [expr {1e3 * $ic(sink)}] \
    sink_ratio [expr {$ic(sink) / (30 * $iib_on)}] \
    vce_helper_v [value vce_helper] \
    vbc_helper_v [value vbc_helper] \
    ib_in_ua [expr {1e6 * $ib(input)}] \
    v_ibias_v [value ibias_on] \
    vcc_minus_ibias_v [value vcc_minus_ibias] \
    i_off_ua [expr {1e6 * [value icc_off]}] \
    i_restart_ma [expr {1e3 * [value icc_restart]}] \
    vbe_follower_off_v [value vbe_follower_off] \
    res_current_ratio_max $res_current_ratio_max \
    npn_count [llength $npn] \
    npn_dummy_count $dummies]
foreach {name value} $figures {
    puts [format "%s = %.7g" $name $value]
}

# Refuse a run whose enabled phase has not settled
foreach {name bound} {vce_drift_on_mv 1.0 icc_drift_ua 1.0} {
    if {[dict get $figures $name] > $bound} {
        fail "$name is [dict get $figures $name], over $bound, so the enabled phase has not settled"
    }
}
