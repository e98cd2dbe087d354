# Netlisted block and benches against design/lna_feedback.spice

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set cell lna_feedback
set design [file join $root design $cell.spice]
set block [file join $root build netlist $cell.spice]
set dutLine "xdut RFIN RFOUT PD VCC GND lna_feedback"

proc case {name} {
    file join $::root tests cases netlist $name
}

proc fail_at {path line message} {
    set where [expr {$line eq "" ? $path : "$path:$line"}]
    return -code error -level 2 -errorcode [list PAURO NETLIST $path $line] "$where: $message"
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail_at $path "" "no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# A number with an SI scale factor, as ngspice reads it, or "" if the text is
# not one. Letters after the scale factor are units and count for nothing.
proc si_value {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {$suffix ne ""} {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
        set letter [string index $suffix 0]
        if {[dict exists $scales $letter]} {
            set scale [dict get $scales $letter]
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# The subcircuit of a netlist as ports and instances. Names, nodes and models
# are folded to lower case, as SPICE reads them; each parameter keeps its text
# and its value.
proc read_netlist {path} {
    set logical {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {$number == 1} {
            continue
        }
        if {![string match {[*]*} [string trimleft $line]]} {
            regsub {\s[$;].*$} $line "" line
        }
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $logical]} {
            lassign [lindex $logical end] first previous
            lset logical end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend logical [list $number $line]
    }

    set state before
    set ports {}
    set instances [dict create]
    foreach entry $logical {
        lassign $entry number card
        if {$card eq "" || [string index $card 0] eq "*"} {
            continue
        }
        switch -- $state {
            before {
                if {![regexp -nocase {^\.subckt\s+(\S+)((?:\s+\S+)*)$} $card -> name portText]
                        || $name ne $::cell} {
                    fail_at $path $number "expected \".subckt $::cell\", found \"$card\""
                }
                set ports [regexp -all -inline {\S+} $portText]
                set state inside
            }
            inside {
                if {[regexp -nocase {^\.ends\M} $card]} {
                    set state after
                    continue
                }
                if {![regexp -nocase {^x} $card]} {
                    fail_at $path $number "not an X instance: \"$card\""
                }
                regsub -all {\s*=\s*} $card = card
                set words [regexp -all -inline {\S+} $card]
                set name [string tolower [lindex $words 0]]
                set positional {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        if {[dict size $parameters]} {
                            fail_at $path $number "a node after the parameters: \"$card\""
                        }
                        lappend positional [string tolower $word]
                        continue
                    }
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=([^=]+)$} $word -> key text]} {
                        fail_at $path $number "cannot read the parameter \"$word\""
                    }
                    set value [si_value $text]
                    if {$value eq "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $text]} {
                        fail_at $path $number "$key is neither a number nor a name: \"$text\""
                    }
                    set key [string tolower $key]
                    if {[dict exists $parameters $key]} {
                        fail_at $path $number "$key is given twice"
                    }
                    dict set parameters $key [list $text $value]
                }
                if {[llength $positional] < 2} {
                    fail_at $path $number "no nodes and model in \"$card\""
                }
                if {[dict exists $instances $name]} {
                    fail_at $path $number "[lindex $words 0] is used again, first on line [dict get $instances $name line]"
                }
                dict set instances $name [dict create line $number \
                    model [lindex $positional end] nodes [lrange $positional 0 end-1] \
                    parameters $parameters]
            }
            after {
                if {![regexp -nocase {^\.end$} $card]} {
                    fail_at $path $number "a line outside the subcircuit: \"$card\""
                }
            }
        }
    }
    if {$state eq "before"} {
        fail_at $path "" "no .subckt $::cell"
    }
    if {$state eq "inside"} {
        fail_at $path "" ".subckt $::cell has no .ends"
    }
    return [dict create ports $ports instances $instances]
}

# a path under the repository by its relative name, another by its tail
proc label {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return [file tail $path]
}

proc same_value {first second} {
    lassign $first firstText firstValue
    lassign $second secondText secondValue
    if {$firstValue ne "" && $secondValue ne ""} {
        set scale [expr {max(abs($firstValue), abs($secondValue))}]
        return [expr {abs($firstValue - $secondValue) <= 1e-9 * $scale}]
    }
    return [string equal -nocase $firstText $secondText]
}

# Differences between two netlists, one line each, sorted; none when they match.
proc compare_netlists {firstPath secondPath} {
    set first [read_netlist $firstPath]
    set second [read_netlist $secondPath]
    set firstName [label $firstPath]
    set secondName [label $secondPath]
    set differences {}

    if {[dict get $first ports] ne [dict get $second ports]} {
        lappend differences "ports: [dict get $first ports] in $firstName, [dict get $second ports] in $secondName"
    }
    set firstInstances [dict get $first instances]
    set secondInstances [dict get $second instances]
    dict for {name instance} $firstInstances {
        if {![dict exists $secondInstances $name]} {
            lappend differences "$name: only in $firstName"
            continue
        }
        set other [dict get $secondInstances $name]
        foreach key {model nodes} {
            if {[dict get $instance $key] ne [dict get $other $key]} {
                lappend differences "$name: $key [dict get $instance $key] in $firstName, [dict get $other $key] in $secondName"
            }
        }
        set parameters [dict get $instance parameters]
        set otherParameters [dict get $other parameters]
        dict for {key value} $parameters {
            if {![dict exists $otherParameters $key]} {
                lappend differences "$name: $key only in $firstName"
            } elseif {![same_value $value [dict get $otherParameters $key]]} {
                lappend differences "$name: $key is [lindex $value 0] in $firstName, [lindex [dict get $otherParameters $key] 0] in $secondName"
            }
        }
        dict for {key value} $otherParameters {
            if {![dict exists $parameters $key]} {
                lappend differences "$name: $key only in $secondName"
            }
        }
    }
    dict for {name instance} $secondInstances {
        if {![dict exists $firstInstances $name]} {
            lappend differences "$name: only in $secondName"
        }
    }
    return [lsort $differences]
}

proc write_case {name text} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# first instance of the netlisted block that has a w, with its line
proc first_with_w {} {
    set number 0
    foreach line [split [read_text $::block] \n] {
        incr number
        if {[regexp -nocase {^(x\S+)\s.*\sw=(\S+)} $line -> name text]} {
            return [list [string tolower $name] $text $number]
        }
    }
    error "$::block: no instance has a w"
}

# a copy of the netlisted block with one line rewritten by the command given
proc block_copy {name command} {
    set lines [split [read_text $::block] \n]
    lassign [first_with_w] instance text number
    set index [expr {$number - 1}]
    lset lines $index [{*}$command [lindex $lines $index]]
    return [write_case $name [join $lines \n]]
}

proc double_w {line} {
    regexp -nocase {\sw=(\S+)} $line -> text
    set doubled [format %.6g [expr {2.0 * [si_value $text]}]]
    regsub -nocase {(\s)w=\S+} $line "\\1w=$doubled" line
    return $line
}

proc drop_line {line} {
    return "* dropped"
}

proc move_first_node {line} {
    regsub {^(\S+\s+)\S+} $line {\1vmoved} line
    return $line
}

proc generate_error {path} {
    set schematic [file join [temporaryDirectory] generated.sch]
    set status [catch {exec [info nameofexecutable] [file join $::root xschem generate.tcl] \
        $path $schematic 2>@1} message]
    file delete $schematic
    if {!$status} {
        return "generate.tcl accepted [file tail $path]"
    }
    regsub {\n?child process exited abnormally$} $message {} message
    return [string trim $message]
}

# reader and comparison
test netlist-1.1 {SI scale factors and units are read as ngspice reads them} -body {
    lmap text {2u 2e-6 4.0um 2410nm 1meg 1m 10 1e1 .5p 3mil x} {
        set value [si_value $text]
        if {$value eq ""} {
            string cat none
        } else {
            format %.6g $value
        }
    }
} -result {2e-06 2e-06 4e-06 2.41e-06 1e+06 0.001 10 10 5e-13 7.62e-05 none}

test netlist-1.2 {a netlist matches itself written another way and in another order} -body {
    compare_netlists [case small.spice] [case small_units.spice]
} -result {}

test netlist-1.3 {a continuation line and a trailing comment are read} -body {
    set instances [dict get [read_netlist [case small.spice]] instances]
    list [dict get $instances xmh parameters ng] [dict get $instances xcin parameters m]
} -result {{100 100.0} {1 1.0}}

test netlist-1.4 {a garbled parameter fails with the file and line} -body {
    read_netlist [case garbled.spice]
} -returnCodes error -match regexp -result {/garbled\.spice:5: cannot read the parameter "l==2\.41u"$}

test netlist-1.5 {an ideal element in the block fails with the file and line} -body {
    read_netlist [case ideal.spice]
} -returnCodes error -match regexp -result {/ideal\.spice:5: not an X instance: "RL VCC c1 1k"$}

test netlist-1.6 {a top-level line after .ends fails with the file and line} -body {
    read_netlist [case outside.spice]
} -returnCodes error -match regexp -result {/outside\.spice:6: a line outside the subcircuit: "VCC VCC 0 1\.5"$}

test netlist-1.7 {the error code carries the file and line} -body {
    catch {read_netlist [case garbled.spice]} message options
    lassign [dict get $options -errorcode] group module path line
    list $group $module [file tail $path] $line
} -result {PAURO NETLIST garbled.spice 5}

test netlist-1.8 {a netlist that does not exist is refused} -body {
    read_netlist [case absent.spice]
} -returnCodes error -match regexp -result {/absent\.spice: no such file$}

# generator
test netlist-2.1 {generate.tcl names the file and line of a garbled parameter} -body {
    generate_error [case garbled.spice]
} -match regexp -result {^generate\.tcl: \S*/garbled\.spice:5: cannot parse "l==2\.41u" in }

test netlist-2.2 {generate.tcl names the file and line of an unknown model} -body {
    generate_error [case unknown_model.spice]
} -match regexp -result {^generate\.tcl: \S*/unknown_model\.spice:5: unknown model "rsil" in }

test netlist-2.3 {generate.tcl refuses an ideal element} -body {
    generate_error [case ideal.spice]
} -match regexp -result {^generate\.tcl: \S*/ideal\.spice:5: cannot parse "RL VCC c1 1k"}

# netlisted block
test netlist-3.1 {the netlisted block has exactly the instances, nets and values of the design} -body {
    compare_netlists $design $block
} -result {}

test netlist-3.2 {the netlisted block has the ports in the symbol's order} -body {
    dict get [read_netlist $block] ports
} -result {RFIN RFOUT PD VCC GND}

test netlist-3.3 {the netlisted block keeps the design's instance names and their case} -body {
    set names {}
    foreach line [split [read_text $block] \n] {
        if {[regexp {^(X\S+)\s} $line -> name]} {
            lappend names $name
        }
    }
    set expected {}
    foreach line [split [read_text $design] \n] {
        if {[regexp {^(X\S+)\s} $line -> name]} {
            lappend expected $name
        }
    }
    expr {[lsort $names] eq [lsort $expected] && [llength $names] > 0}
} -result 1

test netlist-3.4 {a doubled w in a copy of the netlisted block is caught, both orders} -setup {
    set changed [block_copy changed.spice double_w]
    lassign [first_with_w] instance text
    set doubled [format %.6g [expr {2.0 * [si_value $text]}]]
} -body {
    set forward [compare_netlists $design $changed]
    set backward [compare_netlists $changed $design]
    list [expr {$forward eq [list "$instance: w is $text in design/$cell.spice, $doubled in changed.spice"]}] \
        [expr {$backward eq [list "$instance: w is $doubled in changed.spice, $text in design/$cell.spice"]}]
} -cleanup {
    file delete $changed
} -result {1 1}

test netlist-3.5 {an instance missing from a copy of the netlisted block is caught, both orders} -setup {
    set missing [block_copy missing.spice drop_line]
    lassign [first_with_w] instance
} -body {
    set forward [compare_netlists $design $missing]
    set backward [compare_netlists $missing $design]
    list [expr {$forward eq [list "$instance: only in design/$cell.spice"]}] \
        [expr {$backward eq [list "$instance: only in design/$cell.spice"]}]
} -cleanup {
    file delete $missing
} -result {1 1}

test netlist-3.6 {a changed node in a copy of the netlisted block is caught} -setup {
    set moved [block_copy moved.spice move_first_node]
} -body {
    llength [compare_netlists $design $moved]
} -cleanup {
    file delete $moved
} -result 1

# benches
foreach body [lsort [glob -nocomplain -directory [file join $root xschem benches] *.cir]] {
    set bench [file rootname [file tail $body]]
    set deck [file join $root build benches $bench.spice]

    test netlist-4.$bench "the $bench deck has a title, the DUT line once and no models or cells of its own" -body {
        set lines [split [string trimright [read_text $deck] \n] \n]
        set own [lsearch -all -inline -regexp -nocase $lines {^\s*\.(lib|include|inc|subckt|model)\M}]
        list [expr {[string trim [lindex $lines 0]] ne ""}] \
            [llength [lsearch -all -exact $lines $dutLine]] $own [lindex $lines end]
    } -result {1 1 {} .end}

    test netlist-5.$bench "the $bench deck holds xschem/benches/$bench.cir verbatim" -body {
        set text [read_text $deck]
        set bodyText [string trimright [read_text $body] \n]
        expr {[string first "\n$bodyText\n" $text] >= 0}
    } -result 1
}

test netlist-6.1 {every bench schematic has its body} -body {
    set orphans {}
    foreach schematic [glob -nocomplain -directory [file join $root xschem benches] *.sch] {
        if {![file exists [file rootname $schematic].cir]} {
            lappend orphans [file tail $schematic]
        }
    }
    set orphans
} -result {}

cleanupTests
