# Average of the supply current over windows of a study run's idd.txt
#   tclsh design/cw_current/windows.tcl RUN BIN_US ?FROM_US TO_US ...?
# prints the average over each bin of BIN_US, then over each FROM_US TO_US pair

proc fail {message} {
    puts stderr "windows.tcl: $message"
    exit 1
}

lassign $argv run bin
set pairs [lrange $argv 2 end]
if {[llength $argv] < 2 || [llength $pairs] % 2 || ![string is double -strict $bin] || $bin <= 0} {
    fail "usage: windows.tcl RUN BIN_US ?FROM_US TO_US ...?"
}
set path [file join $run idd.txt]
if {![file isfile $path]} {
    fail "$path: no such file"
}

# time in us and current in mA, at ngspice's own time points
set times {}
set values {}
set channel [open $path r]
set number 0
while {[gets $channel line] >= 0} {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
        close $channel
        fail "$path:$number: not a time and a value: $line"
    }
    lappend times [expr {[lindex $line 0] * 1e6}]
    lappend values [lindex $line 1]
}
close $channel
if {[llength $times] < 2} {
    fail "$path: fewer than two points"
}

# trapezoidal mean over from..to, with the ends interpolated
proc mean {from to} {
    set area 0.0
    set count [llength $::times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $::times [expr {$i - 1}]]
        set t1 [lindex $::times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $::values [expr {$i - 1}]]
        set v1 [lindex $::values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + ($va + $vb) / 2.0 * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

set end [lindex $times end]
puts [format "%d points to %.4f us" [llength $times] $end]
for {set from 0.0} {$from + $bin <= $end + 1e-9} {set from [expr {$from + $bin}]} {
    puts [format "bin %.3f %.3f us %.5f mA" $from [expr {$from + $bin}] [mean $from [expr {$from + $bin}]]]
}
foreach {from to} $pairs {
    if {$to > $end + 1e-9 || $from >= $to} {
        fail "window $from to $to us lies outside 0 to $end us"
    }
    puts [format "window %.3f %.3f us %.5f mA" $from $to [mean $from $to]]
}
