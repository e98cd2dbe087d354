# Wire resistance from each net's main node to its device terminals

package require Tcl 8.6
package provide pauro::netres 0.1

namespace eval ::pauro::netres {
    namespace export read analyse report

    # Terminal names by model, and which of them is the bulk or body
    variable terminals {
        sg13_lv_nmos {{D G S B} 3}
        sg13_lv_pmos {{D G S B} 3}
        sg13_hv_nmos {{D G S B} 3}
        sg13_hv_pmos {{D G S B} 3}
        npn13g2      {{C B E S} 3}
        npn13g2l     {{C B E S} 3}
        npn13g2v     {{C B E S} 3}
        rppd         {{1 2 B} 2}
        rhigh        {{1 2 B} 2}
        rsil         {{1 2 B} 2}
        cap_cmim     {{top bottom} -1}
        cap_rfcmim   {{top bottom B} 2}
    }

    variable scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}

    # A resistor from a net to node 0 this large only marks a floating piece.
    variable floatTie 1e12
}

proc ::pauro::netres::Fail {path line message} {
    set where [expr {$line eq "" ? $path : "$path:$line"}]
    return -code error -level 2 -errorcode [list PAURO NETRES $path $line] "$where: $message"
}

proc ::pauro::netres::Value {text} {
    variable scale
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        return ""
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Read a flat extracted netlist: one .subckt with R, C and X elements.
# Returns a dict with the keys path, cell, ports, resistors, devices and ties.
proc ::pauro::netres::read {path} {
    variable terminals
    variable floatTie

    if {![file isfile $path]} {
        Fail $path "" "no such file"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    # logical lines, with the number of their first physical line
    set logical {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} {
                Fail $path $number "continuation with nothing before it"
            }
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
            continue
        }
        lappend logical [list $number $line]
    }

    set cell ""
    set ports {}
    set state before
    set resistors {}
    set devices {}
    set ties 0
    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                if {$state ne "before"} {
                    Fail $path $number "a second .subckt; the netlist must be flat"
                }
                if {[llength $words] < 2} {
                    Fail $path $number ".subckt without a name"
                }
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                set state inside
                continue
            }
            .ends {
                if {$state ne "inside"} {
                    Fail $path $number ".ends outside a .subckt"
                }
                set state after
                continue
            }
            .end {
                continue
            }
        }
        if {$state ne "inside"} {
            Fail $path $number "element outside the .subckt: $line"
        }
        switch -- [string index $first 0] {
            r {
                if {[llength $words] < 4} {
                    Fail $path $number "resistor needs two nodes and a value: $line"
                }
                lassign $words name a b text
                set value [Value $text]
                if {$value eq "" || $value <= 0} {
                    Fail $path $number "resistor $name has no readable positive value: $text"
                }
                foreach extra [lrange $words 4 end] {
                    if {![string match *=* $extra]} {
                        Fail $path $number "resistor $name has a stray word \"$extra\""
                    }
                }
                if {$a eq "0" || $b eq "0"} {
                    if {$value < $floatTie} {
                        Fail $path $number "resistor $name ties a net to node 0 with $text ohm"
                    }
                    incr ties
                    continue
                }
                if {[NetOf $a] ne [NetOf $b]} {
                    Fail $path $number "resistor $name joins two nets, [NetOf $a] and [NetOf $b]"
                }
                lappend resistors [list $name $a $b $value $number]
            }
            c {
                if {[llength $words] < 4 || [Value [lindex $words 3]] eq ""} {
                    Fail $path $number "capacitor needs two nodes and a value: $line"
                }
            }
            x {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    lappend nodes $word
                }
                set model [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                if {![dict exists $terminals $model]} {
                    Fail $path $number "device [lindex $words 0] is a $model, whose terminals are not known"
                }
                lassign [dict get $terminals $model] names bulk
                if {[llength $nodes] != [llength $names]} {
                    Fail $path $number "device [lindex $words 0] ($model) has [llength $nodes] nodes, not [llength $names]"
                }
                set size {}
                foreach word [lrange $words [expr {[llength $nodes] + 2}] end] {
                    if {[regexp -nocase {^(w|l|nx|ng)=(\S+)$} $word -> key value]} {
                        lappend size [string tolower $key]=$value
                    }
                }
                lappend devices [list [lindex $words 0] $model $nodes $number [join $size " "]]
            }
            default {
                Fail $path $number "cannot read this line: $line"
            }
        }
    }
    if {$state eq "before"} {
        Fail $path "" "no .subckt"
    }
    if {$state eq "inside"} {
        Fail $path $number "the .subckt has no .ends"
    }
    if {![llength $devices]} {
        Fail $path "" "no devices"
    }
    return [dict create path $path cell $cell ports $ports resistors $resistors \
        devices $devices ties $ties]
}

# Pieces of one net are NET__suffix, so the net is the part before the first "__".
proc ::pauro::netres::NetOf {node} {
    set at [string first __ $node]
    if {$at <= 0} {
        return $node
    }
    return [string range $node 0 [expr {$at - 1}]]
}

# For every net, the resistance from its main node (the node named after it)
# to each device terminal on it. Returns a dict by net of lists
# {device model terminal node ohms bulk size}, each list largest first.
proc ::pauro::netres::analyse {data} {
    variable terminals
    set path [dict get $data path]

    # wire graph
    foreach resistor [dict get $data resistors] {
        lassign $resistor name a b value
        if {$a eq $b} continue
        set net [NetOf $a]
        set g [expr {1.0 / $value}]
        foreach {p q} [list $a $b $b $a] {
            set key $p,$q
            if {[info exists conductance($key)]} {
                set conductance($key) [expr {$conductance($key) + $g}]
            } else {
                set conductance($key) $g
                lappend neighbours($p) $q
            }
        }
        set member($a) $net
        set member($b) $net
    }

    # terminals, by net
    set byNet [dict create]
    foreach device [dict get $data devices] {
        lassign $device name model nodes line size
        lassign [dict get $terminals $model] names bulk
        set index 0
        foreach node $nodes terminal $names {
            dict lappend byNet [NetOf $node] [list $name $model $terminal $node [expr {$index == $bulk}] $size]
            incr index
        }
    }

    set result [dict create]
    foreach net [lsort -dictionary [dict keys $byNet]] {
        set items [dict get $byNet $net]
        set main $net
        set kept [list $main]
        foreach item $items {
            set node [lindex $item 3]
            if {$node ni $kept} { lappend kept $node }
        }
        set ohms [Resistances $net $main $kept conductance neighbours member $path]
        set rows {}
        foreach item $items {
            lassign $item device model terminal node bulk size
            lappend rows [list $device $model $terminal $node [dict get $ohms $node] $bulk $size]
        }
        dict set result $net [lsort -real -decreasing -index 4 [lsort -dictionary -index 0 $rows]]
    }
    return $result
}

# Effective resistance from main to each kept node of one net: the other nodes
# are eliminated, fewest neighbours first, then the reduced network is solved
# with main grounded.
proc ::pauro::netres::Resistances {net main kept conductanceName neighboursName memberName path} {
    upvar 1 $conductanceName conductance $neighboursName neighbours $memberName member

    if {![info exists member($main)]} {
        # no wire resistance on this net: every terminal sits on the main node
        set ohms [dict create]
        foreach node $kept {
            if {$node ne $main} {
                Fail $path "" "net $net: $node has no wire to the main node $main"
            }
            dict set ohms $node 0.0
        }
        return $ohms
    }

    # the net's connected piece around main
    set seen [dict create $main 1]
    set queue [list $main]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        foreach next $neighbours($node) {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    foreach node $kept {
        if {![dict exists $seen $node]} {
            Fail $path "" "net $net: $node is not joined to the main node $main by wires"
        }
    }

    # local copy of the graph as dicts
    set adjacency [dict create]
    dict for {node -} $seen {
        set row [dict create]
        foreach next $neighbours($node) {
            dict set row $next $conductance($node,$next)
        }
        dict set adjacency $node $row
    }

    # eliminate the inner nodes
    set keep [dict create]
    foreach node $kept { dict set keep $node 1 }
    set inner {}
    dict for {node -} $seen {
        if {![dict exists $keep $node]} { lappend inner $node }
    }
    while {[llength $inner]} {
        set best ""
        set bestDegree 0
        foreach node $inner {
            set degree [dict size [dict get $adjacency $node]]
            if {$best eq "" || $degree < $bestDegree} {
                set best $node
                set bestDegree $degree
                if {$degree <= 2} break
            }
        }
        set row [dict get $adjacency $best]
        set total 0.0
        dict for {next g} $row { set total [expr {$total + $g}] }
        set others [dict keys $row]
        foreach p $others {
            dict unset adjacency $p $best
        }
        for {set i 0} {$i < [llength $others]} {incr i} {
            set p [lindex $others $i]
            set gp [dict get $row $p]
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set q [lindex $others $j]
                set add [expr {$gp * [dict get $row $q] / $total}]
                if {[dict exists $adjacency $p $q]} {
                    set add [expr {[dict get $adjacency $p $q] + $add}]
                }
                dict set adjacency $p $q $add
                dict set adjacency $q $p $add
            }
        }
        dict unset adjacency $best
        set inner [lsearch -all -inline -not -exact $inner $best]
    }

    # reduced Laplacian with main grounded, then the diagonal of its inverse
    set order [lsearch -all -inline -not -exact $kept $main]
    set count [llength $order]
    set ohms [dict create $main 0.0]
    if {!$count} {
        return $ohms
    }
    set index [dict create]
    for {set i 0} {$i < $count} {incr i} { dict set index [lindex $order $i] $i }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set node [lindex $order $i]
        set row [lrepeat $count 0.0]
        set total 0.0
        dict for {next g} [dict get $adjacency $node] {
            set total [expr {$total + $g}]
            if {[dict exists $index $next]} {
                lset row [dict get $index $next] [expr {-$g}]
            }
        }
        lset row $i $total
        lappend matrix $row
    }
    set inverse [Invert $matrix $net $path]
    for {set i 0} {$i < $count} {incr i} {
        dict set ohms [lindex $order $i] [lindex $inverse $i $i]
    }
    return $ohms
}

# Gauss-Jordan inverse of a symmetric positive definite matrix
proc ::pauro::netres::Invert {matrix net path} {
    set n [llength $matrix]
    set work {}
    for {set i 0} {$i < $n} {incr i} {
        set unit [lrepeat $n 0.0]
        lset unit $i 1.0
        lappend work [concat [lindex $matrix $i] $unit]
    }
    set width [expr {2 * $n}]
    for {set k 0} {$k < $n} {incr k} {
        set pivot [lindex $work $k $k]
        if {!($pivot > 1e-30)} {
            Fail $path "" "net $net: the wire network is singular"
        }
        set pivotRow [lmap value [lindex $work $k] {expr {$value / $pivot}}]
        lset work $k $pivotRow
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} continue
            set factor [lindex $work $i $k]
            if {$factor == 0.0} continue
            set row [lindex $work $i]
            set new {}
            foreach a $row b $pivotRow {
                lappend new [expr {$a - $factor * $b}]
            }
            lset work $i $new
        }
    }
    return [lmap row $work {lrange $row $n end}]
}

# Text table of the given nets (all when empty): signal terminals largest
# first, then the bulk terminals apart. With top > 0 each net shows its top
# largest terminals of each kind and a line for the rest.
proc ::pauro::netres::report {result {nets {}} {markdown 0} {top 0}} {
    if {![llength $nets]} {
        set nets [dict keys $result]
    }
    set lines {}
    if {$markdown} {
        lappend lines "| Net | Terminal | Device | Ohms |" "|---|---|---|---|"
    }
    foreach kind {signal bulk} {
        foreach net $nets {
            if {![dict exists $result $net]} {
                return -code error "no net $net in the netlist"
            }
            set shown 0
            set rest {}
            foreach row [dict get $result $net] {
                lassign $row device model terminal node ohms bulk size
                if {$bulk != ($kind eq "bulk")} continue
                if {$top > 0 && $shown >= $top} {
                    lappend rest $ohms
                    continue
                }
                incr shown
                set what [expr {$bulk ? "$terminal (bulk)" : $terminal}]
                if {$markdown} {
                    lappend lines [format "| %s | %s | %s %s %s | %.1f |" $net $what $device $model $size $ohms]
                } else {
                    lappend lines [format "%-16s %-10s %-8s %-14s %-20s %10.3f  %s" $net $what $device $model $size $ohms $node]
                }
            }
            if {[llength $rest]} {
                set what [format "%d more %s terminals" [llength $rest] $kind]
                set range [format "%.1f to %.1f" [tcl::mathfunc::min {*}$rest] [tcl::mathfunc::max {*}$rest]]
                if {$markdown} {
                    lappend lines "| $net | $what | | $range |"
                } else {
                    lappend lines [format "%-16s %s, %s ohm" $net $what $range]
                }
            }
        }
    }
    return [join $lines \n]
}
