# Chosen vectors of a transient raw file at fixed times after the event
#   tclsh trace.tcl TRAN_RAW EVENT VECTOR...
# A vector is a node (b1), i(vcc), or a saved name as the raw file spells it.

source [file join [file dirname [info script]] raw.tcl]

lassign $argv path event
set raw [read_raw $path]
set times [column $raw 0]
set names [lindex $raw 0]
set columns {}
foreach vector [lrange $argv 2 end] {
    set index [lsearch -exact $names $vector]
    if {$index < 0} { set index [lsearch -exact $names "xdut.$vector"] }
    if {$index < 0} { puts stderr "trace.tcl: no $vector in $path"; exit 1 }
    lappend columns [column $raw $index]
}

puts [format "%9s [join [lmap vector [lrange $argv 2 end] {format %13s $vector}] { }]" "after us"]
foreach offset {-0.5 0 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 1.6 1.8 2.0 2.5 3 4 5 7 10 20 50 100} {
    set t [expr {$event + $offset * 1e-6}]
    if {$t > [lindex $times end]} { break }
    puts [format "%9.3f [join [lmap xs $columns {format %13.6g [at_time $times $xs $t]}] { }]" $offset]
}
