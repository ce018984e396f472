# MIYOR model parameter extraction
# Needs benches/netlist.tcl and a fail procedure from the caller.

set model_reference_ohm 50.0
set model_pi [expr {acos(-1)}]

# Read every "name = number" line of an ngspice log
proc printed_values {log} {
    set values {}
    foreach line [split [read_text $log] "\n"] {
        if {![regexp {^(\S+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$log prints $name as '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc printed {values name where} {
    if {![dict exists $values $name]} {
        fail "$where prints no $name"
    }
    return [dict get $values $name]
}

# Pick the row with the largest value in one column
proc largest_row {rows column} {
    set best {}
    foreach row $rows {
        if {$best eq {} || [lindex $row $column] > [lindex $best $column]} {
            set best $row
        }
    }
    return $best
}

# Run an op and one AC point, and read the named expressions
# The circuit holds the block with its source and loads. The first list is
# read at the operating point, the second at the AC point, and each is
# printed as name = value.
proc ac_point {work name header circuit frequency dc_expressions ac_expressions} {
    set lines {}
    set names {}
    foreach {group analysis} [list $dc_expressions op $ac_expressions "ac lin 1 $frequency $frequency"] {
        lappend lines $analysis
        set group_names {}
        foreach {label expression} $group {
            lappend lines "let $label = $expression"
            lappend group_names $label
        }
        if {[llength $group_names]} {
            lappend lines "print [join $group_names]"
        }
        lappend names {*}$group_names
    }
    set deck [file join $work $name.sp]
    write_text $deck "$name
[expr {$header eq {} ? {} : ".include $header\n"}]$circuit

.control
set num_threads=1
set numdgt=10
[join $lines "\n"]
.endc
.end
"
    set log [simulate $deck]
    set values [printed_values $log]
    set result {}
    foreach label $names {
        dict set result $label [printed $values $label $log]
    }
    return $result
}

# Drive a block at several levels and take its gain at each
# The block sits between rfin and rfout. It is driven from 50 ohm with the
# available power of each level and loaded by 50 ohm, and the gain is the
# load power over the available power from a single-bin DFT of the last
# window. A level whose gain still moves by more than 0.02 dB a window fails.
proc level_gains {work name header circuit frequency levels_dbm settle_ns} {
    set deck [file join $work $name.sp]
    set count [llength $levels_dbm]
    write_text $deck "$name
[expr {$header eq {} ? {} : ".include $header\n"}].param pin_dbm=[lindex $levels_dbm 0]
.param source_amp={sqrt(0.4*pow(10, pin_dbm/10))}
bsrc src 0 v={source_amp}*min(time/2n, 1)*sin(2*pi*$frequency*time)
rsrc src rfin 50
rload rfout 0 50
$circuit

.control
set num_threads=1
set numdgt=10
let period = 1/$frequency
let window = 25*period
let tstep = period/20
let tstop = ${settle_ns}n + 2*window
let tfirst = tstop - 2*window
let tsecond = tstop - window
let tsave = tfirst - 1n
save v(rfout)
set k = 0
foreach pin [join $levels_dbm]
  alterparam pin_dbm = \$pin
  reset
  tran \$&tstep \$&tstop \$&tsave 20p
  let vcos = v(rfout)*cos(2*pi*$frequency*time)
  let vsin = v(rfout)*sin(2*pi*$frequency*time)
  meas tran cos_first integ vcos from=\$&tfirst to=\$&tsecond
  meas tran sin_first integ vsin from=\$&tfirst to=\$&tsecond
  meas tran cos_second integ vcos from=\$&tsecond to=\$&tstop
  meas tran sin_second integ vsin from=\$&tsecond to=\$&tstop
  let available = 1e-3*10^(\$pin/10)
  let load_first = 2*(cos_first^2 + sin_first^2)/window^2/50
  let load_second = 2*(cos_second^2 + sin_second^2)/window^2/50
  let level_gain = 10*log10(load_second/available)
  let level_drift = 10*log10(load_second/load_first)
  echo \"level_dbm_\$k = \$pin\"
  echo \"level_gain_db_\$k = \$&level_gain\"
  echo \"level_drift_db_\$k = \$&level_drift\"
  let next = \$k + 1
  set k = \"\$&next\"
  destroy all
end
.endc
.end
"
    set log [simulate $deck]
    set values [printed_values $log]
    set gains {}
    for {set index 0} {$index < $count} {incr index} {
        set level [printed $values level_dbm_$index $log]
        set gain [printed $values level_gain_db_$index $log]
        set drift [printed $values level_drift_db_$index $log]
        if {abs($level - [lindex $levels_dbm $index]) > 1e-6} {
            fail "$log gives level $index as $level dBm, not [lindex $levels_dbm $index] dBm"
        }
        if {abs($drift) > 0.02} {
            fail "the gain at $level dBm still moves $drift dB a window, so $settle_ns ns is too short"
        }
        puts [format "%s: %g dBm in, gain %.4f dB" $name $level $gain]
        lappend gains $gain
    }
    return $gains
}

# Fit y = a1 x + a3 x^3 to the gains at several levels
# x is the incident wave's amplitude, sqrt(2 R0 P). The fundamental of the
# cubic is a1 A + 3/4 a3 A^3, so the gain in V/V is a1 + 3/4 a3 A^2, a
# straight line in A^2, fitted by least squares.
proc cubic_fit {levels_dbm gains_db} {
    global model_reference_ohm
    if {[llength $levels_dbm] < 3 || [llength $levels_dbm] != [llength $gains_db]} {
        fail "the cubic fit needs three or more levels, each with a gain"
    }
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set points {}
    foreach level $levels_dbm gain $gains_db {
        set amplitude_squared [expr {2 * $model_reference_ohm * 1e-3 * pow(10, $level / 10.0)}]
        set ratio [expr {pow(10, $gain / 20.0)}]
        lappend points [list $amplitude_squared $ratio]
        incr count
        set sum_x [expr {$sum_x + $amplitude_squared}]
        set sum_y [expr {$sum_y + $ratio}]
        set sum_xx [expr {$sum_xx + $amplitude_squared * $amplitude_squared}]
        set sum_xy [expr {$sum_xy + $amplitude_squared * $ratio}]
    }
    set determinant [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$determinant <= 1e-30 * $count * $sum_xx} {
        fail "the cubic fit needs levels that differ"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $determinant}]
    set a1 [expr {($sum_y - $slope * $sum_x) / $count}]
    if {$a1 <= 0} {
        fail "the cubic fit gives a1 = $a1, not a gain"
    }

    # Check the straight line in dB at each level
    set residual_db 0.0
    foreach point $points {
        lassign $point amplitude_squared ratio
        set fitted [expr {$a1 + $slope * $amplitude_squared}]
        if {$fitted <= 0} {
            fail "the cubic fit passes through zero gain within the levels"
        }
        set residual_db [expr {max($residual_db, abs(20 * log10($ratio / $fitted)))}]
    }
    return [dict create a1 $a1 a3 [expr {$slope / 0.75}] residual_db $residual_db]
}

# Write a load equal to an impedance at one frequency, blocked at DC
# A 100 pF block takes the DC current off, and its reactance is taken out of
# the parallel resistance and capacitance or inductance behind it. A block of
# farads would leave the AC matrix badly conditioned.
proc impedance_load {node resistance reactance frequency} {
    global model_pi
    set omega [expr {2 * $model_pi * $frequency}]
    set block_f 100e-12
    set reactance [expr {$reactance + 1 / ($omega * $block_f)}]
    set magnitude_squared [expr {$resistance * $resistance + $reactance * $reactance}]
    if {$magnitude_squared <= 0} {
        fail "a load of zero impedance"
    }
    set conductance [expr {$resistance / $magnitude_squared}]
    set susceptance [expr {-$reactance / $magnitude_squared}]
    set lines [list "cload_block $node load_ac $block_f"]
    if {$conductance != 0} {
        lappend lines [format "rload_ac load_ac 0 %.10g" [expr {1 / $conductance}]]
    }
    if {$susceptance > 0} {
        lappend lines [format "cload_ac load_ac 0 %.10g" [expr {$susceptance / $omega}]]
    } elseif {$susceptance < 0} {
        lappend lines [format "lload_ac load_ac 0 %.10g" [expr {-1 / ($omega * $susceptance)}]]
    }
    return [join $lines "\n"]
}

# Multiply complex numbers given as {real imaginary}
proc complex_product {first second} {
    lassign $first a b
    lassign $second c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc complex_db {value} {
    lassign $value re im
    return [expr {20 * log10(hypot($re, $im))}]
}
