# ngspice binary raw files, real or complex

proc read_raw {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set start [string first "Binary:\n" $data]
    if {$start < 0} { error "$path: not a binary raw file" }
    set names {}
    set points 0
    set inside 0
    set width 1
    foreach line [split [string range $data 0 [expr {$start - 1}]] "\n"] {
        if {[regexp {^No\. Points:\s+(\d+)} $line -> points]} { continue }
        if {[regexp {^Flags:.*complex} $line]} { set width 2; continue }
        if {[string match "Variables:*" $line]} { set inside 1; continue }
        if {$inside && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            regsub {^v\((.*)\)$} $name {\1} name
            regsub {^i\((@.*)\)$} $name {\1} name
            lappend names [string tolower $name]
        }
    }
    binary scan $data @[expr {$start + 8}]q* values
    set count [expr {[llength $names] * $width}]
    if {[llength $values] != $count * $points} { error "$path: [llength $values] values for $count x $points" }
    return [list $names $points $values $width]
}

# one column of a point-major raw table; a complex column is a list of
# real and imaginary pairs
proc column {raw index} {
    lassign $raw names points values width
    set count [expr {[llength $names] * $width}]
    set out {}
    for {set p 0} {$p < $points} {incr p} {
        set at [expr {$p * $count + $index * $width}]
        if {$width == 1} {
            lappend out [lindex $values $at]
        } else {
            lappend out [lrange $values $at [expr {$at + 1}]]
        }
    }
    return $out
}

proc at_time {times xs t} {
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $times $i]
        if {$tb >= $t} {
            set ta [lindex $times [expr {$i - 1}]]
            set xa [lindex $xs [expr {$i - 1}]]
            set xb [lindex $xs $i]
            if {$tb == $ta} { return $xb }
            return [expr {$xa + ($xb - $xa) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $xs end]
}
