# Bias loop gain by Tian's method

proc fail {message} {
    puts stderr "bias_loop: error: $message"
    exit 1
}

source [file join [file dirname [info script]] netlist.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set pi [expr {acos(-1)}]

# Insert the probe between the helper's emitter and its line, in a copy of the simulated netlist
set netlist [netlist_lines $env(SIGNOFF_NETLIST)]
puts "read [llength $netlist] lines of $env(SIGNOFF_NETLIST)"
set probed {}
set helpers 0
foreach line $netlist {
    if {[string index $line 0] eq "x"} {
        lassign [instance_parts $line] nodes cell
        if {$cell eq "npn13g2" && [lindex $nodes 1] eq "ibias" && [lindex $nodes 0] ne "ibias"} {
            set words [words $line]
            set line_node [lindex $words 3]
            lappend probed [join [lreplace $words 3 3 loop_drive] " "]
            lappend probed "vloop $line_node loop_drive dc 0 ac {loop_vac}"
            lappend probed "iloop 0 loop_drive dc 0 ac {loop_iac}"
            incr helpers
            puts "helper [lindex $words 0] found, its emitter on $line_node"
            continue
        }
    }
    lappend probed $line
}
if {$helpers != 1} {
    fail "the simulated netlist has $helpers npn13G2 with the base on ibias and not diode-connected, not one helper"
}
set probed_netlist [file join $work netlist_probed.sp]
write_text $probed_netlist "* simulated netlist with the loop probe\n[join $probed "\n"]\n"

# Build the macro around the probed netlist
set circuit [file join $work loop_circuit.sp]
write_text $circuit "* MIYOR bias loop circuit
.include $probed_netlist
[schematic_include $netlist $root].include $root/benches/ibias_source.sp
.include $root/benches/supply.sp
.include $root/circuits/coil.sp
.include $root/circuits/miyor.sp
.param loop_vac=1 loop_iac=0
vdd vdd 0 {vdd}
xsup vdd vcc supply
xib vdd ibias enable ibias_source
ven enable 0 {vlogic}
ren enable en 1k
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout ibias en vcc 0 miyor
* add 5 % to IBIAS at 20 ns
istep 0 ibias pwl(0 0 20n 0 20.1n 10u)
"

# Name the probe's nets as they stand in the hierarchy
lassign [netlist_parse [netlist_lines $circuit]] top cells
set placed {}
foreach entry [netlist_walk $cells $top] {
    if {[dict get $entry cell] eq "npn13g2" && [lindex [dict get $entry local] 2] eq "loop_drive"} {
        lappend placed $entry
    }
}
if {[llength $placed] != 1} {
    fail "the probed helper stands [llength $placed] times in the macro, not once"
}
set helper [lindex $placed 0]
set scope [dict get $helper prefix]
set drive_net [net_name $scope [dict get $helper mapping] loop_drive]
set line_net [net_name $scope [dict get $helper mapping] $line_node]
set probe_source [expr {$scope eq "" ? "vloop" : "v.$scope.vloop"}]
puts "probe at [dict get $helper path], between $line_net and $drive_net"

# Inject a voltage, then a current, and step IBIAS
# The voltage run gives Tv = -v(helper side)/v(line side) and the current run gives
# Ti = i(into the helper side)/i(into the line side). Both combine into the loop gain
# T = (Tv Ti - 1)/(Tv + Ti + 2) of R. Tian et al., "Striving for small-signal stability",
# IEEE Circuits and Devices Magazine, 2001.
set deck [file join $work loop.sp]
write_text $deck "MIYOR bias loop gain
.include $env(SIGNOFF_HEADER)
.include $circuit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject a voltage
ac dec 50 1k 20g
let va = v($drive_net)
let vb = v($line_net)

* inject a current
alterparam loop_vac=0
alterparam loop_iac=1
reset
ac dec 50 1k 20g
let forward = -i($probe_source)

* combine the two runs
let tv = -ac1.va/ac1.vb
let ti = (1 - forward)/forward
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata [file join $work loop.txt] loop_re loop_im

* step IBIAS
tran 20p 120n
wrdata [file join $work step.txt] v(ibias) v($line_net)
.endc
.end
"
simulate $deck

# Find the unity-gain crossing and the phase there
set previous {}
set crossings {}
set phase_offset 0
foreach row [data_rows [file join $work loop.txt] 3 10] {
    lassign $row hz re im
    set magnitude [expr {hypot($re, $im)}]
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    if {$previous eq {}} {
        set dc_gain_db [expr {20 * log10($magnitude)}]
        set dc_phase $phase
    } else {
        lassign $previous last_hz last_magnitude last_phase
        while {$phase + $phase_offset - $last_phase > 180} {
            set phase_offset [expr {$phase_offset - 360}]
        }
        while {$phase + $phase_offset - $last_phase < -180} {
            set phase_offset [expr {$phase_offset + 360}]
        }
        set phase [expr {$phase + $phase_offset}]
        if {($last_magnitude - 1) * ($magnitude - 1) < 0} {
            set share [expr {log10($last_magnitude) / (log10($last_magnitude) - log10($magnitude))}]
            set crossing_hz [expr {$last_hz * pow($hz / $last_hz, $share)}]
            set crossing_phase [expr {$last_phase + $share * ($phase - $last_phase)}]
            lappend crossings [list $crossing_hz $crossing_phase]
        }
    }
    set previous [list $hz $magnitude $phase]
}
puts [format "loop gain at 1 kHz: %.1f dB, phase %.1f deg" $dc_gain_db $dc_phase]
if {abs($dc_phase) > 45} {
    fail "the loop gain at 1 kHz has a phase of $dc_phase deg, so the loop is not negative feedback there"
}
foreach crossing $crossings {
    lassign $crossing crossing_hz crossing_phase
    puts [format "unity gain at %.4g MHz, phase %.1f deg" [expr {$crossing_hz / 1e6}] $crossing_phase]
}
if {[llength $crossings] != 1} {
    fail "|T| crosses unity [llength $crossings] times from 1 kHz to 20 GHz, so there is no single phase margin"
}
lassign [lindex $crossings 0] crossing_hz crossing_phase

# Measure the step: its first peak, its decay, and any swing past the final value
set rows [data_rows [file join $work step.txt] 3 10]
foreach {column name} {1 ibias 2 line} {
    set times {}
    set after {}
    foreach row $rows {
        if {[lindex $row 0] < 20e-9} {
            set before [lindex $row $column]
        } else {
            lappend times [lindex $row 0]
            lappend after [lindex $row $column]
        }
    }
    set final [lindex $after end]
    set peak 0
    set swing 0
    set decay {}
    foreach time $times value $after {
        set deviation [expr {$value - $final}]
        if {abs($deviation) > abs($peak)} {
            set peak $deviation
            set peak_time $time
            set swing 0
            set decay {}
        } elseif {$deviation * $peak < 0} {
            set swing [expr {max($swing, abs($deviation))}]
        }
        if {$decay eq {} && abs($deviation) < abs($peak) / exp(1)} {
            set decay [expr {$time - $peak_time}]
        }
    }
    if {$peak == 0 || $decay eq {}} {
        fail "the step on $name did not settle within the run"
    }
    set undershoot($name) [expr {100 * $swing / abs($peak)}]
    set tau($name) [expr {1e9 * $decay}]
    puts [format "step on %s: %.3g mV settled, %.3g mV peak, decay %.2f ns, then %.2f %% of the peak past the final value" \
        $name [expr {1e3 * ($final - $before)}] [expr {1e3 * $peak}] $tau($name) $undershoot($name)]
}
puts [format "1/(2 pi tau) of the line is %.3g MHz against a crossover of %.3g MHz" \
    [expr {1e3 / (2 * $pi * $tau(line))}] [expr {$crossing_hz / 1e6}]]

puts [format "pm_deg = %.2f" [expr {180 + $crossing_phase}]]
puts [format "crossover_mhz = %.4g" [expr {$crossing_hz / 1e6}]]
puts [format "loop_dc_db = %.2f" $dc_gain_db]
puts [format "step_tau_ns = %.3f" $tau(line)]
puts [format "step_undershoot_pct = %.3f" $undershoot(line)]
