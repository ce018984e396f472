# Tables in reStructuredText for the generated documents

proc table_line {widths cells} {
    set parts {}
    foreach width $widths cell $cells {
        lappend parts [format "%-*s" $width $cell]
    }
    return [string trimright [join $parts "  "]]
}

# Write a simple table after its heading lines
proc write_table {path heading header body} {
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach cells $body {
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach line [list {*}$heading "" $rule [table_line $widths $header] $rule] {
        puts $channel $line
    }
    foreach cells $body {
        puts $channel [table_line $widths $cells]
    }
    puts $channel $rule
    close $channel
}
