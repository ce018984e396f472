# Noise sweep writer

set usage "usage: tclsh noise_sweep.tcl --dut FILE --work DIR --out FILE\
    ?--include FILE ...? ?--freq HZ? ?--tsource K? ?--t0 K?"

# ngspice's own Boltzmann constant (CODATA 2014), so that a noiseless DUT
# gives F = 1 to the last digit
set boltzmann 1.38064852e-23

# R_ohm X_ohm of each source impedance
set plan {
    50 0
    25 0
    100 0
    50 50
    50 -50
    25 25
    100 100
    50 100
}

proc fail {message} {
    puts stderr "noise_sweep: error: $message"
    exit 1
}

# Read options
array set option {dut "" work "" out "" freq 2.44e9 tsource 290 t0 290}
set includes {}
if {[llength $argv] % 2} {
    fail "odd number of arguments\n$usage"
}
foreach {name value} $argv {
    switch -- $name {
        --include {lappend includes [file normalize $value]}
        --dut - --work - --out - --freq - --tsource - --t0 {
            set option([string range $name 2 end]) $value
        }
        default {fail "unknown option $name\n$usage"}
    }
}
foreach name {dut work out} {
    if {$option($name) eq ""} {
        fail "--$name is missing\n$usage"
    }
}
foreach name {freq tsource t0} {
    if {![string is double -strict $option($name)] || $option($name) <= 0} {
        fail "--$name must be a positive number, not '$option($name)'"
    }
}
foreach path [concat [list $option(dut)] $includes] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

set omega [expr {2 * acos(-1) * $option(freq)}]
set tsource_c [expr {$option(tsource) - 273.15}]

# Build the deck
set deck "noise sweep\n"
foreach path $includes {
    append deck ".include \"$path\"\n"
}
append deck ".include \"[file normalize $option(dut)]\"\n\n"
append deck "vnoise_src noise_src 0 dc 0 ac 1\n"
append deck "rnoise_src noise_src noise_src_r 50 dtemp=0\n"
append deck "lnoise_src noise_src_r noise_src_l 1n\n"
append deck "cnoise_src noise_src_l nin 1n\n\n"
append deck ".control\n"
append deck "set num_threads=1\n"
append deck "set numdgt=15\n"

# Set the source temperature as dtemp from the circuit's, because ngspice-45
# adds TNOM in Celsius to the noise temperature of a resistor given temp=.
append deck "op\n"
append deck "let noise_src_dtemp = $tsource_c - @rnoise_src\[temp\]\n"
append deck "alter rnoise_src dtemp = \$&noise_src_dtemp\n"

set index 0
foreach {resistance reactance} $plan {
    incr index

    # Split X into series L and C, each with at least 1 ohm so both stay finite
    set inductance [expr {(max($reactance, 0.0) + 1.0) / $omega}]
    set capacitance [expr {1.0 / ($omega * (max(-$reactance, 0.0) + 1.0))}]

    append deck "echo noise_sweep_point $index\n"
    append deck "alter rnoise_src resistance = $resistance\n"
    append deck "alter lnoise_src inductance = [format %.17g $inductance]\n"
    append deck "alter cnoise_src capacitance = [format %.17g $capacitance]\n"
    append deck "noise v(nout) vnoise_src lin 1 $option(freq) $option(freq) 1\n"
    append deck "print inoise_spectrum onoise_spectrum onoise_rnoise_src\
        @rnoise_src\[resistance\] @lnoise_src\[inductance\]\
        @cnoise_src\[capacitance\]\n"
}
append deck "quit\n.endc\n.end\n"

file mkdir $option(work)
set work [file normalize $option(work)]
set channel [open [file join $work noise_sweep.sp] w]
puts -nonewline $channel $deck
close $channel

# Run ngspice and keep its log
# Its messages go to a file of their own, because on a shared pipe they can
# land in the middle of a printed value.
puts "noise_sweep: ngspice on [expr {[llength $plan] / 2}] points in $work"
set log [open [file join $work noise_sweep.log] w]
set messages [file join $work noise_sweep.messages]
set errors {}
set point 0
set here [pwd]
cd $work
if {[catch {open |[list ngspice -b noise_sweep.sp 2> $messages] r} pipe]} {
    fail "cannot start ngspice: $pipe"
}
cd $here
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^noise_sweep_point (\d+)} $line -> point]} {
        puts "noise_sweep: point $point of [expr {[llength $plan] / 2}] running"
    } elseif {[regexp {^(\S+) = (\S+)$} $line -> name value] && $point} {
        set result($point,$name) $value
    } elseif {[regexp -nocase {^\s*error|due to error} $line]} {
        lappend errors [string trim $line]
    }
}
if {[catch {close $pipe}]} {
    lappend errors "non-zero exit"
}

# Check ngspice's messages too
if {[catch {open $messages r} channel]} {
    fail "cannot read $messages"
}
foreach line [split [read $channel] "\n"] {
    puts $log $line
    if {[regexp -nocase {^\s*error|due to error} $line]} {
        lappend errors [string trim $line]
    }
}
close $channel
close $log
if {[llength $errors]} {
    fail "ngspice failed: [join $errors {; }]\nsee [file join $work noise_sweep.log]"
}

# Check each point and compute F
set lines [list [format "# frequency_hz %.12e t0_k %.12e" $option(freq) $option(t0)]]
set index 0
foreach {resistance reactance} $plan {
    incr index
    set values {}
    foreach name {inoise_spectrum onoise_spectrum onoise_rnoise_src
            @rnoise_src[resistance] @lnoise_src[inductance]
            @cnoise_src[capacitance]} {
        if {![info exists result($index,$name)]
                || ![string is double -strict $result($index,$name)]
                || !($result($index,$name) > 0 && $result($index,$name) < 1e300)} {
            fail "no valid $name for point $index, see [file join $work noise_sweep.log]"
        }
        lappend values $result($index,$name)
    }
    lassign $values inoise onoise onoise_source r_set l_set c_set

    # Check that the alters took effect
    set x_set [expr {$omega * $l_set - 1.0 / ($omega * $c_set)}]
    if {abs($r_set - $resistance) > 1e-9 * $resistance
            || abs($x_set - $reactance) > 1e-9 * (abs($reactance) + $resistance)} {
        fail "point $index ran at $r_set + j$x_set ohm, not $resistance + j$reactance ohm"
    }

    # Check the source resistor's own noise temperature
    set source_temperature [expr {($onoise_source * $inoise / $onoise) ** 2
        / (4 * $boltzmann * $resistance)}]
    if {abs($source_temperature / $option(tsource) - 1) > 1e-6} {
        fail "point $index source resistor is at $source_temperature K, not $option(tsource) K"
    }

    # F is the output noise over the output noise of the source resistor
    # alone at T0, which is inoise^2 / (4 k T0 Rs). It is the noise factor
    # only with the source at T0; any other source temperature gives what a
    # bench with that source would read.
    set factor [expr {$inoise ** 2 / (4 * $boltzmann * $option(t0) * $resistance)}]
    lappend lines [format "%.12e %.12e %.12e" $resistance $reactance $factor]
    puts [format "noise_sweep: %g%+gj ohm F = %.10f (%.4f dB)" \
        $resistance $reactance $factor [expr {10 * log10($factor)}]]
}

file mkdir [file dirname [file normalize $option(out)]]
set channel [open $option(out) w]
puts $channel [join $lines \n]
close $channel
puts "noise_sweep: wrote $option(out)"
