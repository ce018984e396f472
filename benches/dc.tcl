# MIYOR DC operating point, enabled and disabled, and every EN, IBIAS and VCC transition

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
[schematic_include $netlist $root].include $root/benches/ibias_source.sp
.include $root/benches/supply.sp
.include $root/circuits/coil.sp
.include $root/circuits/miyor.sp

* feed VCC and IBIAS, each through a 0 V source
xsup vdd vccpin supply
vicc vccpin vcc 0
xib vdd ibiaspin ibon ibias_source
viib ibiaspin ibias 0

* EN and IBIAS, which the transceiver gates with the same enable, in every order:
*  0 to 1 us    EN high, IBIAS on: the operating point
*  1 us         EN falls, IBIAS stays on, and EN-low is read at 5 us
*  5, 6 us      IBIAS off, then back with a 1 ns edge, 1 us before EN rises at 7 us
* 10 us         EN and IBIAS fall together
* 13, 14 us     EN rises, IBIAS follows 1 us later with a 1 ns edge
* 17 us         EN and IBIAS fall together
* 20, 21 us     EN rises, IBIAS follows 1 us later as a 1 us ramp
* 25 us         EN and IBIAS fall together
* 29, 30 us     VCC down and up in 100 ns ramps with EN low
* 33 us         VCC down again with EN low
* 33.5 us       EN and IBIAS rise with VCC at 0
* 34 us         VCC up in 100 ns with EN high
vdd vdd 0 pwl(0 {vdd} 29u {vdd} 29.1u 0 30u 0 30.1u {vdd} 33u {vdd} 33.1u 0 34u 0 34.1u {vdd})
ven enable 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0 7u 0 7.001u {vlogic} 10u {vlogic} 10.001u 0
+ 13u 0 13.001u {vlogic} 17u {vlogic} 17.001u 0 20u 0 20.001u {vlogic} 25u {vlogic} 25.001u 0
+ 33.5u 0 33.501u {vlogic})
ren enable en 1k
vibon ibon 0 pwl(0 {vlogic} 5u {vlogic} 5.001u 0 6u 0 6.001u {vlogic} 10u {vlogic} 10.001u 0
+ 14u 0 14.001u {vlogic} 17u {vlogic} 17.001u 0 21u 0 22u {vlogic} 25u {vlogic} 25.001u 0
+ 33.5u 0 33.501u {vlogic})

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
    lassign [dict get $entry nets] collector base
    if {[string match "$core.*" [dict get $entry path]] && $base eq [dict get $core_port ibias] && $collector ne $base} {
        lappend helpers $entry
    }
}
if {[llength $helpers] != 1} {
    fail "[llength $helpers] npn13G2 in the core with the base on ibias and not diode-connected, not one helper"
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
        } elseif {$base eq [dict get $core_port ibias] && $collector eq $base} {
            set name reference_diode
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
    dict set unit_name $path $name
    dict incr counts $name
}
# A unit fed from the reference's base through a resistor is the rail's ramp copy
set unit_bases {}
foreach entry $npn {
    if {[dict get $unit_name [dict get $entry path]] eq "reference"} {
        lappend unit_bases [lindex [dict get $entry nets] 1]
    }
}
foreach entry $npn {
    set path [dict get $entry path]
    if {[dict get $unit_name $path] ne "other" || ![string match "$core.*" $path]} {
        continue
    }
    set base [lindex [dict get $entry nets] 1]
    foreach resistor $resistors {
        lassign [dict get $resistor nets] first second
        if {($first eq $base && $second in $unit_bases) || ($second eq $base && $first in $unit_bases)} {
            dict set unit_name $path ramp_copy
            dict incr counts other -1
            dict incr counts ramp_copy
            if {[dict get $counts other] == 0} {
                dict unset counts other
            }
        }
    }
}
foreach entry $npn {
    if {[dict get $unit_name [dict get $entry path]] eq "other"} {
        lassign [dict get $entry nets] collector base emitter
        puts "[dict get $entry path] (c $collector, b $base, e $emitter) fits no block, so only its Vce is judged"
    }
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
set rail [dict get $core_port vcci]
set saves [list vdd vcc ibias i(vicc) i(viib)]
foreach net [list $helper_collector $bias_line $follower_base $follower_emitter $rail] {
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
        "let tenth = vce*(ic ge 0.1*abs(ic\[on\]))" \
        "let q${index}_vce_tenth = vecmax(tenth)" \
        "let at_peak = tenth ge q${index}_vce_tenth - 1e-6" \
        "let q${index}_vce_tenth_t = vecmax(time*at_peak)" \
        "let q${index}_vce_tenth_i = vecmax(ic*at_peak)" \
        "let q${index}_vcb_peak = vecmax([probe $collector] - [probe $base])" \
        "let q${index}_drift_on = 1e3*abs(vce\[on\] - vce\[on_early\])" \
        "let q${index}_drift_off = 1e3*abs(vce\[off\] - vce\[off_early\])" \
        "let q${index}_ic_on = ic\[on\]" \
        "let q${index}_ib_on = ib\[on\]" \
        "let veb = [probe $emitter] - [probe $base]" \
        "let q${index}_veb = vecmax(veb)" \
        "let q${index}_veb_en_fall = vecmax(veb*en_low)" \
        "let q${index}_veb_en_rise = vecmax(veb*en_high)" \
        "let q${index}_veb_supply = vecmax(veb*(time ge 29u))" \
        "print q${index}_vce_on q${index}_vce_off q${index}_drift_on q${index}_drift_off q${index}_ic_on q${index}_ib_on" \
        "print q${index}_vce_peak q${index}_vce_peak_conducting q${index}_vcb_peak q${index}_veb q${index}_veb_en_fall q${index}_veb_en_rise q${index}_veb_supply" \
        "print q${index}_vce_tenth q${index}_vce_tenth_t q${index}_vce_tenth_i"
}
set index 0
foreach entry $resistors {
    incr index
    lappend read_lines "let r${index}_i_on = @n.[dict get $entry path].nr1\[ibody\]\[on\]" "print r${index}_i_on"
}

# Time vcci's rise after each EN rise, and after VCC rises with EN high
set rises {1 7u 10u EN 2 13u 17u EN 3 20u 25u EN 4 34u 37u VCC}
set rise_lines {}
foreach {k start end edge} $rises {
    set window "(time ge $start)*(time lt $end)"
    lappend rise_lines \
        "let t10 = vecmin(time + 1 - $window*([probe $rail] ge 0.1*vcci_on))" \
        "let t90 = vecmin(time + 1 - $window*([probe $rail] ge 0.9*vcci_on))" \
        "let rail_start_$k = t10 - $start" \
        "let rail_rise_$k = t90 - t10" \
        "print rail_start_$k rail_rise_$k"
}

# Write the deck
set deck [file join $work dc.sp]
write_text $deck "MIYOR DC operating point, enabled and disabled
.include $env(SIGNOFF_HEADER)
.include $circuit

* Gear integration, and gmin raised tenfold: without it the step collapses on an
* npn13G2's self-heating node at -40 C when a unit that sat at zero current turns on.
* A tight charge tolerance does the same, but makes the run 20 times longer while
* EN is low with the bias still up.
.options method=gear reltol=1e-4 gmin=1e-11

.control
set num_threads=1
set numdgt=10

* save the terminals and currents that are read
[join $save_lines "\n"]

* Each disabled phase lasts 3 us or more: the clamps act about 0.2 us after EN
* falls and the bias supply goes off about 1 us after it.
tran 5n 37u

* find the end of the first enabled and disabled phases, 0.5 us before each, and
* the end of the enabled phase after IBIAS came first
let on = floor(mean(time le 1u)*length(time) + 0.5) - 1
let off = floor(mean(time le 5u)*length(time) + 0.5) - 1
let restart = floor(mean(time le 10u)*length(time) + 0.5) - 1
let on_early = floor(mean(time le 0.5u)*length(time) + 0.5) - 1
let off_early = floor(mean(time le 4.5u)*length(time) + 0.5) - 1
let en_high = (time lt 1u) + (time ge 7u)*(time lt 10u) + (time ge 13u)*(time lt 17u) + (time ge 20u)*(time lt 25u)
let en_low = (time lt 29u) - en_high

* highest VCC current over the whole run, against the EN-high current
let icc_peak = vecmax(i(vicc))
let icc_peak_t = vecmax(time*(i(vicc) ge icc_peak - 1e-9))
let inrush_ratio = icc_peak/i(vicc)\[on\]
print icc_peak icc_peak_t inrush_ratio

* vcci's 10 to 90 % rise after each EN rise, against its EN-high value; a
* threshold never reached leaves a time near 1 s
let vcci_on = [probe $rail]\[on\]
[join $rise_lines "\n"]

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

* least room above the IBIAS pin while VCC is up, through the EN and IBIAS edges
let vcc_minus_ibias_transient = vecmin(v(vcc) - v(ibias) + 10*(time ge 29u))
print vcc_minus_ibias_transient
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
foreach name {input cascode reference reference_diode helper diode ramp_copy follower sink other} {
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

# Take the highest Vce and Vcb over the whole run, the EN, IBIAS and VCC transitions
# included: Vce at any time, Vce while the collector carries a tenth or more of its own
# EN-high current, Vce while it carries 1 uA or more, and Vcb
foreach {figure suffix words} {
    vce_transient_max_v vce_peak "Vce"
    vce_conducting_v vce_tenth "Vce at a tenth or more of its EN-high current"
    vce_1ua_max_v vce_peak_conducting "Vce at 1 uA or more"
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

set index 0
set vce_conducting_v -10
foreach entry $npn {
    incr index
    if {[value q${index}_vce_tenth] > $vce_conducting_v} {
        set vce_conducting_v [value q${index}_vce_tenth]
        set worst_tenth $index
        set worst_tenth_path [dict get $entry path]
    }
}
puts [format "highest Vce at a tenth or more of its EN-high current: %.3f V at %s (%s), carrying %.4g uA against %.4g uA with EN high, at %.4f us" \
    $vce_conducting_v $worst_tenth_path [dict get $unit_name $worst_tenth_path] \
    [expr {1e6 * [value q${worst_tenth}_vce_tenth_i]}] [expr {1e6 * [value q${worst_tenth}_ic_on]}] \
    [expr {1e6 * [value q${worst_tenth}_vce_tenth_t]}]]

# Take the peak VCC current and the rail's rise after each EN or VCC rise
puts [format "highest VCC current %.4g mA at %.4f us, %.3f times the EN-high current" \
    [expr {1e3 * [value icc_peak]}] [expr {1e6 * [value icc_peak_t]}] [value inrush_ratio]]
set rail_rise_us 1e9
foreach {k start end edge} $rises {
    set rail_start [value rail_start_$k]
    set rail_rise [value rail_rise_$k]
    if {$rail_start > 0.5 || $rail_rise > 0.5} {
        fail "vcci never rose from 10 to 90 % of its EN-high value after the $edge rise at $start"
    }
    puts [format "%s rise at %s: vcci starts %.4f us after it, rises from 10 to 90 %% in %.4f us" \
        $edge $start [expr {1e6 * $rail_start}] [expr {1e6 * $rail_rise}]]
    set rail_rise_us [expr {min($rail_rise_us, 1e6 * $rail_rise)}]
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
foreach name {input cascode reference reference_diode helper diode ramp_copy follower sink other} {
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
    vce_conducting_v $vce_conducting_v \
    vce_1ua_max_v $vce_1ua_max_v \
    vcb_transient_max_v $vcb_transient_max_v \
    veb_reverse_max_v $veb_reverse_max_v \
    inrush_ratio [value inrush_ratio] \
    rail_rise_us $rail_rise_us \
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
    vcc_minus_ibias_transient_v [value vcc_minus_ibias_transient] \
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
