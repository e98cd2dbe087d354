# Figures printed by ngspice as "name = number" lines

package require Tcl 8.6
package provide pauro::spiceout 0.1

namespace eval ::pauro::spiceout {
    namespace export figures

    # ngspice messages that void a run. Several of them leave the exit status at 0,
    # so the log is the only place they show.
    variable errorPatterns {
        {^\s*(stderr\s+)?error\M}
        {fatal error}
        {^\s*undefined parameter}
        {cannot compute substitute}
        {simulation interrupted}
        {no simulations run}
        {simulation\(s\) aborted}
        {timestep too small}
    }

    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Return a dict of the named figures read from an ngspice log. Every name must be
# printed exactly once as "name = number", and the log must hold no ngspice error.
proc ::pauro::spiceout::figures {path names} {
    variable errorPatterns
    variable numberPattern

    if {![file isfile $path]} {
        Fail $path "" "no such file"
    }
    set channel [open $path r]
    try {
        set lines [split [read $channel] \n]
    } finally {
        close $channel
    }
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        Fail $path 1 "file is empty"
    }

    # errors first
    set number 0
    foreach line $lines {
        incr number
        foreach pattern $errorPatterns {
            if {[regexp -nocase -- $pattern $line]} {
                Fail $path $number "ngspice reports an error: [string trim $line]"
            }
        }
    }

    # figures
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)(.*)$} $line -> name rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp {^\s*=\s*(.*?)\s*$} $rest -> value]} {
            Fail $path $number "cannot read $name from \"[string trim $line]\""
        }
        if {$value eq ""} {
            Fail $path $number "$name has no value"
        }
        if {![regexp -- $numberPattern $value] || [catch {expr {double($value)}} figure]
                || abs($figure) > 1.7976931348623157e308} {
            Fail $path $number "$name is not a number: \"$value\""
        }
        if {[dict exists $found $name]} {
            Fail $path $number "$name is printed again, first on line [dict get $found $name line]"
        }
        dict set found $name [dict create value $figure line $number]
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail $path [llength $lines] "no line gives $name"
        }
        dict set result $name [dict get $found $name value]
    }
    return $result
}

proc ::pauro::spiceout::Fail {path line message} {
    set where [expr {$line eq "" ? $path : "$path:$line"}]
    return -code error -level 2 -errorcode [list PAURO SPICEOUT $path $line] "$where: $message"
}
