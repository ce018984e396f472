# Netlist reading and simulation for the benches

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read the rows of numbers that wrdata wrote
proc data_rows {path columns minimum} {
    set rows {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} {
            continue
        }
        if {[llength $line] != $columns} {
            fail "$path has a row of [llength $line] columns, not $columns: $line"
        }
        foreach number $line {
            if {![string is double -strict $number]} {
                fail "$path has '$number' in a row of numbers"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $minimum} {
        fail "$path holds [llength $rows] rows, fewer than $minimum"
    }
    return $rows
}

proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Read a netlist into whole lowercase lines, following includes other than the kit's
# A kit include stays as a line, so a copy of the netlist still loads it.
proc netlist_lines {path} {
    set lines {}
    set joined {}
    foreach line [split [string tolower [read_text $path]] "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                fail "$path: continuation line with nothing to continue"
            }
            lappend joined [string trim [string range $line 1 end]]
            continue
        }
        if {[llength $joined]} {
            lappend lines [join $joined " "]
        }
        set joined {}
        regsub {(\s\$\s|\s\$$|;).*$} $line "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set joined [list $line]
    }
    if {[llength $joined]} {
        lappend lines [join $joined " "]
    }

    set kit ""
    if {[info exists ::env(PDK_ROOT)]} {
        set kit [string tolower [file normalize $::env(PDK_ROOT)]]
    }
    set whole {}
    foreach line $lines {
        if {[regexp {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            if {$kit ne "" && [string first $kit [file normalize $name]] == 0} {
                lappend whole $line
                continue
            }
            lappend whole {*}[netlist_lines $name]
        } else {
            lappend whole $line
        }
    }
    return $whole
}

# Split an instance line into its nodes, its subcircuit and its parameters
proc instance_parts {line} {
    regsub -all {\s*=\s*} $line "=" line
    set nodes {}
    set parameters {}
    foreach word [lrange [words $line] 1 end] {
        if {$word eq "params:"} {
            continue
        }
        if {[regexp {^([^=]+)=(.*)$} $word -> name value]} {
            dict set parameters $name $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

# Split lines into the top level and the subcircuits, leaving out control blocks
# Returns the top lines and a dict of subcircuit name to {ports body}.
proc netlist_parse {lines} {
    set top {}
    set cells {}
    set current ""
    set control 0
    foreach line $lines {
        set first [lindex [words $line] 0]
        if {$first eq ".control"} {
            set control 1
        } elseif {$first eq ".endc"} {
            set control 0
        } elseif {$control} {
            continue
        } elseif {$first eq ".subckt"} {
            if {$current ne ""} {
                fail "nested .subckt [lindex [words $line] 1] inside $current"
            }
            set current [lindex [words $line] 1]
            set ports {}
            foreach word [lrange [words $line] 2 end] {
                if {$word eq "params:" || [string first "=" $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set body($current) {}
            set port($current) $ports
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                fail ".ends without .subckt"
            }
            dict set cells $current [list $port($current) $body($current)]
            set current ""
        } elseif {$current ne ""} {
            lappend body($current) $line
        } else {
            lappend top $line
        }
    }
    if {$current ne ""} {
        fail ".subckt $current has no .ends"
    }
    return [list $top $cells]
}

# Name a net as ngspice does inside the instance at prefix
proc net_name {prefix mapping node} {
    if {[dict exists $mapping $node]} {
        return [dict get $mapping $node]
    }
    if {$node eq "0" || $node eq "gnd"} {
        return 0
    }
    if {$prefix eq ""} {
        return $node
    }
    return "$prefix.$node"
}

# Walk the hierarchy below the given lines and list every subcircuit instance
# A leaf is a cell that the netlist does not define, such as the kit's npn13G2.
proc netlist_walk {cells lines {prefix ""} {mapping {}}} {
    set found {}
    foreach line $lines {
        if {[string index $line 0] ne "x"} {
            continue
        }
        set name [lindex [words $line] 0]
        lassign [instance_parts $line] nodes cell parameters
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set nets {}
        foreach node $nodes {
            lappend nets [net_name $prefix $mapping $node]
        }
        set entry [dict create path $path cell $cell nets $nets parameters $parameters \
            prefix $prefix mapping $mapping local $nodes leaf 1]
        if {[dict exists $cells $cell]} {
            lassign [dict get $cells $cell] ports body
            if {[llength $ports] != [llength $nets]} {
                fail "$path has [llength $nets] nodes, $cell has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            dict set entry leaf 0
            dict set entry ports $inner
            lappend found $entry
            lappend found {*}[netlist_walk $cells $body $path $inner]
        } else {
            lappend found $entry
        }
    }
    return $found
}

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} [string tolower $text] -> mantissa suffix]} {
        fail "cannot read $text as a number"
    }
    set scale 1
    foreach {name value} $scales {
        if {[string match "$name*" $suffix]} {
            set scale $value
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# The schematic parts that the simulated netlist lacks: each drawn block's schematic where
# the netlist holds no extraction of it, then the hard macro's own subcircuit, which
# circuits/miyor.sp instantiates, without the includes of the blocks' files
proc schematic_include {lines root} {
    set text ""
    foreach {cell file} {miyor_macro miyor_macro.sp miyor_core miyor_core.sp emitter_follower emitter_follower.sp} {
        set held 0
        foreach line $lines {
            if {[regexp "^\\.subckt\\s+$cell\\s" $line]} {
                set held 1
                break
            }
        }
        if {$held} {
            puts "the simulated netlist holds $cell"
            if {$cell eq "miyor_macro"} {
                return ""
            }
            continue
        }
        if {$cell eq "miyor_macro"} {
            puts "the simulated netlist lacks miyor_macro, so its subcircuit is included"
            set kept {}
            foreach line [split [read_text [file join $root circuits $file]] "\n"] {
                if {![regexp -nocase {^\s*\.include\s} $line]} {
                    lappend kept $line
                }
            }
            append text "[join $kept "\n"]\n"
        } else {
            puts "the simulated netlist lacks $cell, so its schematic is included"
            append text ".include [file join $root circuits $file]\n"
        }
    }
    return $text
}

# Run one deck and refuse a log with any error in it
proc simulate {deck} {
    set log [file rootname $deck].log
    puts "running ngspice on [file tail $deck]"
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck: $message; see $log"
    }
    foreach line [split [read_text $log] "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|no such vector|Undefined parameter|could not find|unknown subckt} $line]} {
            fail "ngspice: [string trim $line]; see $log"
        }
    }
    return $log
}
