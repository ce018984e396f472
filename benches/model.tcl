# MIYOR real-number model against the transistors

proc fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

set root [pwd]
source [file join $root benches netlist.tcl]
source [file join $root model extract.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this bench through signoff"
    }
}
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set frequency 2.44e9

# Fit the cubic up to about 1 dB of compression at slow_cold, the lowest IP1dB
set levels_dbm {-30 -24 -20}

# Split the macro at the follower's input
# The front is the macro without its follower: the match, the core and the
# coils, with the follower's nets brought out as ports.
set netlist [netlist_lines $env(SIGNOFF_NETLIST)]
puts "read [llength $netlist] lines of $env(SIGNOFF_NETLIST)"
lassign [netlist_parse [netlist_lines [file join $root circuits miyor.sp]]] - macro_cells
if {![dict exists $macro_cells miyor]} {
    fail "circuits/miyor.sp defines no miyor"
}
lassign [dict get $macro_cells miyor] macro_ports macro_body
# Open the hard macro in place, so that its follower stands in miyor's body
lassign [netlist_parse [netlist_lines [file join $root circuits miyor_macro.sp]]] - hard_cells
if {![dict exists $hard_cells miyor_macro]} {
    fail "circuits/miyor_macro.sp defines no miyor_macro"
}
lassign [dict get $hard_cells miyor_macro] hard_ports hard_body
set opened {}
foreach line $macro_body {
    lassign [instance_parts $line] nodes cell
    if {[string index $line 0] ne "x" || $cell ne "miyor_macro"} {
        lappend opened $line
        continue
    }
    set mapping {}
    foreach port $hard_ports node $nodes {
        dict set mapping $port $node
    }
    foreach inner $hard_body {
        set words [words $inner]
        lassign [instance_parts $inner] inner_nodes inner_cell inner_parameters
        if {[string index $inner 0] ne "x" || [dict size $inner_parameters]} {
            fail "miyor_macro holds '$inner', which this bench can't open"
        }
        set mapped [lmap node $inner_nodes {expr {[dict exists $mapping $node] ? [dict get $mapping $node] : $node}}]
        lappend opened "[lindex $words 0] [join $mapped] $inner_cell"
    }
}
set macro_body $opened
set follower_lines {}
set front_body {}
foreach line $macro_body {
    if {[string index $line 0] eq "x" && [lindex [instance_parts $line] 1] eq "emitter_follower"} {
        lappend follower_lines $line
    } else {
        lappend front_body $line
    }
}
if {[llength $follower_lines] != 1} {
    fail "miyor holds [llength $follower_lines] emitter_follower instances, not one"
}
lassign [instance_parts [lindex $follower_lines 0]] follower_nodes
lassign $follower_nodes follower_in follower_out follower_vcci follower_sinkb follower_gnd
if {$macro_ports ne {rfin rfout ibias en vcc gnd} || $follower_out ne "rfout" || $follower_gnd ne "gnd"} {
    fail "miyor has ports $macro_ports and its follower nodes $follower_nodes, which this bench does not know"
}
puts "follower input $follower_in, rail $follower_vcci, sink base $follower_sinkb"

set supplies "[schematic_include $netlist $root].include $env(SIGNOFF_NETLIST)
.include $root/benches/ibias_source.sp
.include $root/benches/supply.sp
.include $root/circuits/coil.sp
.include $root/circuits/miyor.sp
.subckt miyor_front rfin $follower_in $follower_vcci $follower_sinkb ibias en vcc gnd
[join $front_body "\n"]
.ends miyor_front
.subckt miyor_blocks $macro_ports
[join $macro_body "\n"]
.ends miyor_blocks
vdd vdd 0 {vdd}
xsup vdd vcc supply
xib vdd ibias en ibias_source"

# Write the front with the follower's DC currents and its input impedance
proc front_circuit {currents impedance} {
    global supplies frequency
    lassign $currents input_a rail_a sink_a
    set circuit "$supplies
ven en 0 {vlogic}
vs src 0 dc 0 ac 1
rs src rfin 50
xfront rfin tank vcci sinkb ibias en vcc 0 miyor_front
* follower's DC currents
iin tank 0 dc $input_a
irail vcci 0 dc $rail_a
isink sinkb 0 dc $sink_a"
    if {$impedance ne {}} {
        append circuit "\n* follower's input impedance at [expr {$frequency / 1e9}] GHz\n"
        append circuit [impedance_load tank {*}$impedance $frequency]
    }
    return $circuit
}

proc run_front {name currents impedance} {
    global work header frequency
    set result [ac_point $work $name $header [front_circuit $currents $impedance] $frequency {
        tank_dc_v v(tank) vcci_dc_v v(vcci) sinkb_dc_v v(sinkb)
    } {
        front_re real(v(tank)) front_im imag(v(tank))
    }]
    puts [format "%s: tank %.4f V, vcci %.4f V, sinkb %.4f V" $name \
        [dict get $result tank_dc_v] [dict get $result vcci_dc_v] [dict get $result sinkb_dc_v]]
    return $result
}

# Hold the follower at the front's voltages and drive its input
# The sink base is fed through the front's own output resistance, because
# the sink's current follows its base voltage exponentially.
proc run_follower {name front sink_feed} {
    global work header frequency root netlist env
    lassign $sink_feed sink_open_v sink_ohm
    set circuit "[schematic_include $netlist $root].include $env(SIGNOFF_NETLIST)
vin in 0 dc [dict get $front tank_dc_v] ac 1
vrail vcci 0 dc [dict get $front vcci_dc_v]
vsink feed 0 dc $sink_open_v
rsink feed sinkb $sink_ohm
rl rfout 0 50
xfollower in rfout vcci sinkb 0 emitter_follower"
    set result [ac_point $work $name $header $circuit $frequency {
        input_a -i(vin) rail_a -i(vrail) sink_a -i(vsink)
    } {
        follower_re real(v(rfout)) follower_im imag(v(rfout))
        zin_re real(-1/i(vin)) zin_im imag(-1/i(vin))
    }]
    puts [format "%s: draws %.4g uA at its input, %.4g mA from the rail, %.4g uA at the sink base" $name \
        [expr {1e6 * [dict get $result input_a]}] [expr {1e3 * [dict get $result rail_a]}] \
        [expr {1e6 * [dict get $result sink_a]}]]
    puts [format "%s: gain %.4f dB, input %.2f%+.2fj ohm" $name \
        [complex_db [list [dict get $result follower_re] [dict get $result follower_im]]] \
        [dict get $result zin_re] [dict get $result zin_im]]
    return $result
}

proc follower_dc {follower} {
    return [list [dict get $follower input_a] [dict get $follower rail_a] [dict get $follower sink_a]]
}

proc follower_impedance {follower} {
    return [list [dict get $follower zin_re] [dict get $follower zin_im]]
}

# Find the front's sink feed from two operating points
set probe_a 20e-6
set front [run_front front_open {0 0 0} {}]
set front_probe [run_front front_probe [list 0 0 $probe_a] {}]
set sink_ohm [expr {([dict get $front sinkb_dc_v] - [dict get $front_probe sinkb_dc_v]) / $probe_a}]
if {$sink_ohm <= 0} {
    fail "the front's sink feed reads $sink_ohm ohm"
}
puts [format "sink feed: %.4f V open, %.1f ohm" [dict get $front sinkb_dc_v] $sink_ohm]

# Solve the interface: follower, front loaded, follower again
proc sink_feed {front follower_sink_a} {
    global sink_ohm
    return [list [expr {[dict get $front sinkb_dc_v] + $sink_ohm * $follower_sink_a}] $sink_ohm]
}
set follower [run_follower follower_first $front [sink_feed $front 0]]
set front [run_front front_loaded [follower_dc $follower] [follower_impedance $follower]]
set follower_check [run_follower follower_second $front [sink_feed $front [dict get $follower sink_a]]]
set front_gain [list [dict get $front front_re] [dict get $front front_im]]
set follower_gain [list [dict get $follower_check follower_re] [dict get $follower_check follower_im]]
set settle_db [expr {abs([complex_db $follower_gain] - [complex_db [list [dict get $follower follower_re] [dict get $follower follower_im]]])}]
puts [format "follower gain moved %.4f dB between its two operating points" $settle_db]
if {$settle_db > 0.05} {
    fail "the follower's gain moved $settle_db dB between its two operating points, so the interface has not settled"
}

# Compose S21 from the blocks
# The front's gain is from the source EMF, twice the incident wave.
set composed [complex_product [complex_product $front_gain $follower_gain] {2 0}]
set composed_db [complex_db $composed]
puts [format "composed S21 %.4f dB" $composed_db]

# Run the whole macro: S21 at 2.44 GHz with EN high, the band with EN low
proc macro_circuit {enable {cell miyor}} {
    global supplies
    return "$supplies
ven en 0 $enable
vp1 rfin 0 dc 0 portnum 1 z0 50
vp2 rfout 0 dc 0 portnum 2 z0 50
xdut rfin rfout ibias en vcc 0 $cell"
}

proc macro_s21 {name cell} {
    global work header frequency
    set deck [file join $work $name.sp]
    write_text $deck "$name S21
.include $header
[macro_circuit {{vlogic}} $cell]

.control
set num_threads=1
set numdgt=10
sp lin 1 $frequency $frequency
let s21_db = db(s_2_1)
print s21_db
.endc
.end
"
    set log [simulate $deck]
    set s21_db [printed [printed_values $log] s21_db $log]
    puts [format "%s S21 %.4f dB at %g GHz" $name $s21_db [expr {$frequency / 1e9}]]
    return $s21_db
}
set s21_db [macro_s21 macro miyor]

# Correct the composed gain by the macro's wiring
# Where the hard macro is extracted whole, its wire resistance costs gain that the
# blocks' capacitance-only netlists leave out; the blocks' own macro shows none.
set blocks_s21_db [macro_s21 blocks miyor_blocks]
set wiring_db [expr {$s21_db - $blocks_s21_db}]
set a1 [expr {pow(10, ($composed_db + $wiring_db) / 20)}]
puts [format "wiring %.4f dB, model gain %.4f dB" $wiring_db [expr {$composed_db + $wiring_db}]]

set deck [file join $work macro_off.sp]
write_text $deck "macro S21 with EN low
.include $header
[macro_circuit 0]

.control
set num_threads=1
set wr_singlescale
sp lin 9 2.40g 2.48g
let s21_off = mag(s_2_1)
wrdata [file join $work macro_off.txt] s21_off
.endc
.end
"
simulate $deck
set off_row [largest_row [data_rows [file join $work macro_off.txt] 2 9] 1]
lassign $off_row off_hz off_gain
puts [format "EN low: largest S21 in the band %.2f dB at %.4g GHz" [expr {20 * log10($off_gain)}] [expr {$off_hz / 1e9}]]

# Take the noise figure from 50 ohm at 290 K
set deck [file join $work macro_noise.sp]
write_text $deck "macro noise figure
.include $header
$supplies
ven en 0 {vlogic}
vs src 0 dc 0 ac 1
rs src rfin 50 dtemp=0
rl rfout 0 50 noisy=0
xdut rfin rfout ibias en vcc 0 miyor

.control
set num_threads=1
set numdgt=10
op
let source_dtemp = 16.85 - @rs\[temp\]
alter rs dtemp = \$&source_dtemp
noise v(rfout) vs lin 1 $frequency $frequency
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
"
set log [simulate $deck]
set nf_db [printed [printed_values $log] nf_db $log]
puts [format "noise figure %.4f dB" $nf_db]

# Fit the cubic term to the blocks' macro at three levels
# 100 ns settles the rectified drive at slow_cold, as in the p1db bench. The blocks
# take the place of a macro extracted whole, whose transient runs over ten minutes
# a level; a3 is scaled to a1 below, so the wiring's loss reaches it too.
set gains [level_gains $work macro_levels $header "$supplies
ven en 0 {vlogic}
xdut rfin rfout ibias en vcc 0 miyor_blocks" $frequency $levels_dbm 100]
set fit [cubic_fit $levels_dbm $gains]
set a3 [expr {[dict get $fit a3] * $a1 / [dict get $fit a1]}]
puts [format "cubic fit: a1 %.5g, a3 %.5g per V^2, worst residual %.4f dB" \
    [dict get $fit a1] [dict get $fit a3] [dict get $fit residual_db]]

# Run the model on a 2.44 GHz tone
set parameters [list GAIN $a1 CUBIC $a3 NOISE_FIGURE_DB $nf_db OFF_GAIN $off_gain]
set options {}
foreach {name value} $parameters {
    lappend options -P [format "miyor_lna_tb.%s=%.10g" $name $value]
}
set executable [file join $work miyor_lna_tb.vvp]
puts "compiling the model in Icarus"
if {[catch {exec iverilog -g2012 -o $executable {*}$options \
        [file join $root model miyor_lna.sv] [file join $root model miyor_lna_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
set log [file join $work miyor_lna_tb.log]
puts "running the model"
if {[catch {exec vvp -n $executable > $log 2>@1} message]} {
    fail "vvp failed: $message; see $log"
}
set values [printed_values $log]
set model_gain_db [printed $values model_gain_db $log]
set model_nf_db [printed $values model_nf_db $log]
set model_off_db [printed $values model_off_db $log]

# Print the figures
set figures [list \
    front_gain_db [complex_db [complex_product $front_gain {2 0}]] \
    follower_gain_db [complex_db $follower_gain] \
    follower_zin_re [dict get $follower_check zin_re] \
    follower_zin_im [dict get $follower_check zin_im] \
    composed_s21_db $composed_db \
    blocks_s21_db $blocks_s21_db \
    wiring_db $wiring_db \
    transistor_s21_db $s21_db \
    cubic_a1 [dict get $fit a1] \
    cubic_residual_db [dict get $fit residual_db] \
    model_a1 $a1 \
    model_a3 $a3 \
    model_nf_db $nf_db \
    model_off_gain $off_gain \
    model_gain_db $model_gain_db \
    model_measured_nf_db $model_nf_db \
    model_off_db $model_off_db \
    s21_error_db [expr {abs($model_gain_db - $s21_db)}]]
foreach {name value} $figures {
    puts [format "%s = %.7g" $name $value]
}
