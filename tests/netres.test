# pauro::netres on hand-calculated wire networks

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::netres

proc case {name} {
    file join $::root tests cases netres $name
}

proc resistances {name} {
    pauro::netres::analyse [pauro::netres::read [case $name]]
}

# net, terminal and ohms of each row, rounded to 1 micro-ohm
proc rows {result net} {
    lmap row [dict get $result $net] {
        lassign $row device model terminal node ohms bulk
        list $device $terminal [format %.6f $ohms] $bulk
    }
}

# R2 || R3 is 10 ohm. With t2 open, n1 to n2 is 10 || (R5 + R6) = 60/7, so
# a to t1 is 10 + 60/7 + 5 = 23.571429. With t1 open, n1 to t2 is
# R5 || (10 + R6) = 120/7, so a to t2 is 10 + 120/7 = 27.142857.
test netres-1.1 {ladder with a bridge, largest first} -body {
    rows [resistances ladder.spice] a
} -result {{X1 2 27.142857 0} {X1 1 23.571429 0} {X2 G 0.000000 0}}

test netres-1.2 {bulk terminals are marked, and reached through their own wire} -body {
    rows [resistances ladder.spice] GND
} -result {{X1 B 7.000000 1} {X2 B 7.000000 1} {X2 D 0.000000 0} {X2 S 0.000000 0}}

test netres-1.3 {the report lists signal terminals before bulk terminals} -body {
    set lines [split [pauro::netres::report [resistances ladder.spice] {GND a} 1] \n]
    lmap line [lrange $lines 2 end] {lindex [split $line |] 2}
} -result {{ D } { S } { 2 } { 1 } { G } { B (bulk) } { B (bulk) }}

test netres-1.4 {with top 1 the report shows the largest and sums up the rest} -body {
    pauro::netres::report [resistances ladder.spice] {a} 1 1
} -result {| Net | Terminal | Device | Ohms |
|---|---|---|---|
| a | 2 | X1 rppd w=1u l=2u | 27.1 |
| a | 2 more signal terminals | | 0.0 to 23.6 |}

test netres-2.1 {the larger of two terminals comes first, listed first} -body {
    lindex [rows [resistances order_ab.spice] a] 0
} -result {Xbig 1 12.000000 0}

test netres-2.2 {the larger of two terminals comes first, listed second} -body {
    lindex [rows [resistances order_ba.spice] a] 0
} -result {Xbig 1 12.000000 0}

test netres-3.1 {a garbled resistor value names the file and line} -body {
    resistances garbled.spice
} -returnCodes error -match glob -result {*garbled.spice:4: resistor R2 has no readable positive value: 3O}

test netres-3.2 {a missing file fails} -body {
    resistances nosuch.spice
} -returnCodes error -match glob -result {*nosuch.spice: no such file}

test netres-3.3 {a device of unknown model fails, naming its line} -body {
    resistances unknown.spice
} -returnCodes error -match glob -result {*unknown.spice:4: device Xodd is a mystery_device, whose terminals are not known}

test netres-3.4 {a wire resistor between two nets fails} -body {
    resistances two_nets.spice
} -returnCodes error -match glob -result {*two_nets.spice:3: resistor R1 joins two nets, a and b}

test netres-3.5 {a terminal that no wire joins to the main node fails} -body {
    resistances open.spice
} -returnCodes error -match glob -result {*open.spice: net a: a__t2 is not joined to the main node a by wires}

test netres-3.6 {a subcircuit without .ends fails} -body {
    resistances unended.spice
} -returnCodes error -match glob -result {*unended.spice:4: the .subckt has no .ends}

test netres-3.7 {an unknown net in the report fails} -body {
    pauro::netres::report [resistances ladder.spice] {nosuch}
} -returnCodes error -result {no net nosuch in the netlist}

# command line

proc pauro {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin pauro] {*}$args} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code [string trim $output]]
    }
    return [list 0 [string trim $output]]
}

test netres-4.1 {pauro netres prints the table of the nets asked for} -body {
    lindex [split [lindex [pauro netres [case order_ab.spice] --nets a] 1] \n] 0
} -match regexp -result {^a\s+1\s+Xbig\s+rppd\s+w=1u l=2u\s+12\.000\s+a__t1$}

test netres-4.2 {pauro netres on a missing file exits 1, naming it} -body {
    pauro netres [case nosuch.spice]
} -match glob -result {1 {pauro netres: *nosuch.spice: no such file}}

test netres-4.3 {pauro netres refuses a top that is not a positive number} -body {
    pauro netres [case ladder.spice] --top 0
} -result {1 {pauro netres: --top needs a positive whole number, not "0"}}

cleanupTests
