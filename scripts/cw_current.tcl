# Table of cw_input_full's supply currents from `signoff sim` runs, for the datasheet
#
#   tclsh scripts/cw_current.tcl OUTPUT.csv COMMIT FOLDER COMMAND ?FOLDER COMMAND ...?
#
# FOLDER is the --out folder of one `signoff sim signoff/lna_feedback.toml
# cw_input_full` and COMMAND the command that made it, both named in the table.

package require Tcl 8.6

namespace eval ::cwcurrent {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {idd_quiet_ma idd_cw_ma idd_rise_pct idd_drift_pct}
    variable temperatures {-40 27 125}
    variable nominal 1.5
    # percent between the two halves of the averaging window
    variable driftLimit 0.05
    variable header "corner,temp,vdd,idd_quiet_ma,idd_cw_ma,idd_rise_pct,idd_drift_pct,seconds"
}

lappend auto_path [file join $::cwcurrent::root lib]
package require pauro::spiceout
package require pauro::textfile
namespace eval ::cwcurrent {
    namespace import ::pauro::textfile::fail ::pauro::textfile::read_lines
}

# temperature and supply of a run, from the deck that signoff wrote
proc ::cwcurrent::deck_point {path} {
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[regexp -nocase {^\.temp\s+(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                fail $path $number "temperature '$value' is not a number"
            }
            dict set point temp $value
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                fail $path $number "vdd '$value' is not a number"
            }
            dict set point vdd $value
        }
    }
    foreach key {temp vdd} {
        if {![info exists point] || ![dict exists $point $key]} {
            fail $path "" "no $key line"
        }
    }
    return $point
}

# The cells that signoff gave the run must be the layout's extraction with
# wire resistance: Magic's header and at least one resistor.
proc ::cwcurrent::check_rc {path} {
    set magic 0
    set resistors 0
    foreach line [read_lines $path] {
        if {[string match "*extracted by Magic*" $line]} {
            set magic 1
        }
        if {[regexp -nocase {^R\S*\s} $line]} {
            incr resistors
        }
    }
    if {!$magic || !$resistors} {
        fail $path "" "not the R/C-extracted netlist"
    }
}

proc ::cwcurrent::seconds {path} {
    set found {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                fail $path $number "analysis time '$value' is not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail $path "" "expected one analysis time, found [llength $found]"
    }
    return [lindex $found 0]
}

# One row a run: corner temp vdd and the figures, in the order of the header.
proc ::cwcurrent::run_row {folder} {
    variable names
    variable driftLimit
    if {![regexp {^([a-z_]+?)_temp_} [file tail $folder] -> corner]} {
        fail $folder "" "not a run folder CORNER_temp_T"
    }
    set point [deck_point [file join $folder run.sp]]
    check_rc [file join $folder cells.spice]
    set log [file join $folder run.log]
    set figures [::pauro::spiceout::figures $log $names]
    set drift [dict get $figures idd_drift_pct]
    if {abs($drift) > $driftLimit} {
        fail $log "" "the current drifts by $drift % within its window, more than $driftLimit %"
    }
    set row [list $corner [format %g [dict get $point temp]] [format %g [dict get $point vdd]]]
    foreach name $names {
        lappend row [dict get $figures $name]
    }
    lappend row [seconds $log]
    return $row
}

# Rows of every run under the folders, each point once, and every corner at
# each temperature at the nominal supply.
proc ::cwcurrent::collect {folders corners} {
    variable temperatures
    variable nominal
    set rows {}
    set seen {}
    foreach folder $folders {
        set bench [file join $folder spec cw_input_full]
        if {![file isdirectory $bench]} {
            fail $bench "" "no such folder"
        }
        set runs [lsort [glob -nocomplain -type d -directory $bench *]]
        if {![llength $runs]} {
            fail $bench "" "no runs"
        }
        foreach run $runs {
            set row [run_row $run]
            if {[lindex $row 0] ni $corners} {
                fail $run "" "[lindex $row 0] is not a corner of the specification"
            }
            set key [lrange $row 0 2]
            if {$key in $seen} {
                fail $run "" "[join $key {, }] was run twice"
            }
            lappend seen $key
            lappend rows $row
        }
    }
    set missing {}
    foreach corner $corners {
        foreach temp $temperatures {
            set key [list $corner [format %g $temp] [format %g $nominal]]
            if {$key ni $seen} {
                lappend missing "$corner $temp C"
            }
        }
    }
    if {[llength $missing]} {
        fail [join $folders ", "] "" "no run at [join $missing {, }]"
    }

    # corners in the specification's order, then temperature and supply
    set sorted {}
    foreach row $rows {
        lappend sorted [list [lsearch -exact $corners [lindex $row 0]] {*}[lrange $row 1 2] $row]
    }
    set sorted [lsort -real -index 2 $sorted]
    set sorted [lsort -real -index 1 $sorted]
    set sorted [lsort -integer -index 0 $sorted]
    return [lmap entry $sorted {lindex $entry 3}]
}

# corner names of the specification, in file order
proc ::cwcurrent::corner_names {path} {
    set names {}
    set inCorner 0
    foreach line [read_lines $path] {
        set text [string trim $line]
        if {[string match {\[*\]} $text]} {
            set inCorner [expr {$text eq {[[corner]]}}]
            continue
        }
        if {$inCorner && [regexp {^name\s*=\s*"([a-z_]+)"$} $text -> name]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        fail $path "" "no corners"
    }
    return $names
}

proc ::cwcurrent::main {argv} {
    variable root
    variable header
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        error "usage: cw_current.tcl OUTPUT.csv COMMIT FOLDER COMMAND ?FOLDER COMMAND ...?"
    }
    set argv [lassign $argv output commit]
    if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
        error "'$commit' is not a commit"
    }
    set corners [corner_names [file join $root signoff lna_feedback.limits.toml]]
    set folders [dict keys $argv]
    set rows [collect $folders $corners]

    set lines [list "# Generated by scripts/cw_current.tcl from the runs below, run it again rather than edit"]
    foreach command [dict values $argv] {
        lappend lines "# run: $command, R/C netlist of $commit"
    }
    lappend lines $header
    foreach row $rows {
        lappend lines [join $row ,]
    }
    set temporary $output.tmp
    set channel [open $temporary w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
    file rename -force $temporary $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cwcurrent::main $argv} message]} {
        puts stderr "cw_current.tcl: $message"
        exit 1
    }
}
