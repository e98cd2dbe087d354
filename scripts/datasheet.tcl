# Datasheet of lna_feedback from the values of a sign-off run
#
#   tclsh scripts/datasheet.tcl ?VALUES.csv REPORT.json OUTPUT.md ?COMMIT??
#
# The defaults are the files of the last `signoff run signoff/lna_feedback.toml`,
# doc/lna_feedback_datasheet.md and the checked-out commit. Give the commit that
# the run was made on when it differs.

package require Tcl 8.6
package require csv
package require json

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specFiles {signoff/lna_feedback.limits.toml signoff/lna_feedback.toml}
}

proc ::datasheet::fail {path line message} {
    if {$line eq ""} {
        error "$path: $message"
    }
    error "$path:$line: $message"
}

proc ::datasheet::read_lines {path} {
    if {![file isfile $path]} {
        fail $path "" "no such file"
    }
    set channel [open $path r]
    try {
        return [split [read $channel] \n]
    } finally {
        close $channel
    }
}

# Name, about, unit, min, max, samples and stretch of every [[spec]] row, in order.
# Only these keys are read; a line of a row that is not key = value fails.
proc ::datasheet::spec_rows {path} {
    set rows {}
    set row {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string match {\[*\]} $text]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            if {$text eq {[[spec]]}} {
                set row [dict create line $number]
            }
            continue
        }
        if {![dict size $row]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail $path $number "not a key = value line: $text"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set row $key $value
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail $path [dict get $row line] "a spec row without a name or a figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                fail $path [dict get $row line] "$key is not a number"
            }
        }
    }
    return $rows
}

# The cell's extraction, "c" where the key is left out as signoff's default.
proc ::datasheet::parasitics {path} {
    set value c
    set inCell 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {[string match {\[*\]} $text]} {
            set inCell [expr {$text eq {[[cell]]}}]
            continue
        }
        if {!$inCell || ![regexp {^parasitics\s*=\s*(.*)$} $text -> quoted]} {
            continue
        }
        if {![regexp {^"([a-z]*)"$} $quoted -> value] || $value ni {c rc}} {
            fail $path $number "parasitics must be \"c\" or \"rc\", not $quoted"
        }
    }
    return $value
}

# Values by row: a list of {where value} in file order, and the unit.
proc ::datasheet::read_values {path} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail $path 1 "unexpected header: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            fail $path $number "expected 5 fields, got [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail $path $number "value '$value' of $row is not a number"
        }
        if {$netlist ne "layout"} {
            fail $path $number "$row was measured on the '$netlist' netlist, not the extracted layout"
        }
        dict lappend values $row [list $where $value]
        dict set units $row $unit
    }
    if {![dict size $values]} {
        fail $path "" "no values"
    }
    return [list $values $units]
}

# Least, greatest and their places, and the value at typical 27 C where there is one.
proc ::datasheet::summary {points} {
    set least [lindex $points 0]
    set greatest $least
    set typical ""
    foreach point $points {
        lassign $point where value
        if {$value < [lindex $least 1]} {
            set least $point
        }
        if {$value > [lindex $greatest 1]} {
            set greatest $point
        }
        if {$where eq "typical temp=27" || $where eq "typical"} {
            set typical $value
        }
    }
    return [dict create least $least greatest $greatest typical $typical count [llength $points]]
}

proc ::datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

proc ::datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc ::datasheet::verdict {row summary} {
    set low [lindex [dict get $summary least] 1]
    set high [lindex [dict get $summary greatest] 1]
    set met 1
    if {[dict exists $row min] && $low < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $high > [dict get $row max]} {
        set met 0
    }
    if {$met} {
        return met
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        return "missed (stretch)"
    }
    return missed
}

proc ::datasheet::render {rows values units version commit parasitics} {
    set extraction [dict get {
        rc {with the resistance and capacitance of its wires (parasitics = "rc")}
        c {with the capacitance of its wires only (parasitics = "c")}
    } $parasitics]
    set out {}
    lappend out "# lna_feedback datasheet" ""
    lappend out "This file is generated by \`scripts/datasheet.tcl\` from the values of \`signoff run\
        signoff/lna_feedback.toml\` (signoff $version) on commit $commit. Every simulated figure comes\
        from the netlist extracted from the layout $extraction, at the five corners of the specification\
        and at -40, 27 and 125 C, or on 30 mismatch samples at the corner and temperature that the row\
        names (the typical corner at 27 C where it names none)." ""
    lappend out "\`lna_feedback\` is a resistive shunt-feedback LNA for 2.4 GHz in IHP SG13G2, with no\
        inductors. Q1 (three npn13G2 with Nx=10) drives an emitter follower whose output feeds the input\
        back through RF and CF, and a bias loop holds Q1's collector current to a PTAT reference. The\
        block runs from 1.5 V, and PD (active high) turns it off to below 1 uA." ""
    lappend out "## Pins" ""
    lappend out "| Pin | Function |" "|---|---|"
    foreach {pin function} {
        RFIN {RF input, 50 ohm, AC-coupled}
        RFOUT {RF output, 50 ohm, AC-coupled}
        PD {power-down, active high, 0 V or VCC}
        VCC {supply, 1.5 V}
        GND {ground and substrate}
    } {
        lappend out "| $pin | $function |"
    }
    lappend out "" "## Characteristics" ""
    lappend out "Typical is the typical corner at 27 C. Least and greatest are taken over every corner and\
        temperature, or over the samples of a mismatch row." ""
    lappend out "| Row | Parameter | Least | Typical | Greatest | Unit | Limit | Result |"
    lappend out "|---|---|---|---|---|---|---|---|"
    set missing {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        if {![dict exists $values $name]} {
            lappend missing $name
            lappend out "| $name | $about | | | | | [limit_text $row] | not measured |"
            continue
        }
        set summary [summary [dict get $values $name]]
        lassign [dict get $summary least] leastWhere leastValue
        lassign [dict get $summary greatest] greatestWhere greatestValue
        set unit [dict get $units $name]
        lappend out [format "| %s | %s | %s (%s) | %s | %s (%s) | %s | %s | %s |" $name $about \
            [number $leastValue] $leastWhere [number [dict get $summary typical]] \
            [number $greatestValue] $greatestWhere $unit [limit_text $row] [verdict $row $summary]]
    }
    if {[llength $missing]} {
        lappend out "" "Rows without a value in this run: [join $missing {, }]. Their reasons are in\
            \`signoff/pending\`."
    }
    return [join $out \n]\n
}

proc ::datasheet::main {argv} {
    variable root
    variable specFiles
    switch -- [llength $argv] {
        0 {
            set valuesPath [file join $root build signoff lna_feedback spec values.csv]
            set reportPath [file join $root build signoff lna_feedback report.json]
            set outputPath [file join $root doc lna_feedback_datasheet.md]
        }
        3 - 4 {
            lassign $argv valuesPath reportPath outputPath commit
        }
        default {
            error "usage: datasheet.tcl ?VALUES.csv REPORT.json OUTPUT.md ?COMMIT??"
        }
    }

    set rows {}
    foreach path $specFiles {
        lappend rows {*}[spec_rows [file join $root $path]]
    }
    lassign [read_values $valuesPath] values units

    set report [::json::json2dict [join [read_lines $reportPath] \n]]
    foreach key {version} {
        if {![dict exists $report $key]} {
            fail $reportPath "" "no $key"
        }
    }
    if {![info exists commit] || $commit eq ""} {
        set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    }

    set parasitics [parasitics [file join $root [lindex $specFiles end]]]
    set text [render $rows $values $units [dict get $report version] $commit $parasitics]
    set temporary $outputPath.tmp
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $outputPath
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
