#!/usr/bin/env tclsh
# Schematics of lna_feedback and its benches, typed out from design/lna_feedback.spice

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem common.tcl]
set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem sg13g2_pr]
set cell lna_feedback

# Given a netlist and a schematic path, only that one schematic is written.
switch -- [llength $argv] {
    0 {
        set source [file join $root design $cell.spice]
        set blockSchematic [file join $root xschem $cell.sch]
        set withBenches 1
    }
    2 {
        lassign [lmap path $argv {file normalize $path}] source blockSchematic
        set withBenches 0
    }
    default {
        puts stderr "usage: generate.tcl ?netlist schematic?"
        exit 2
    }
}
set dutLine "xdut RFIN RFOUT PD VCC GND lna_feedback"

# models we draw, each with the kit symbol of the same name
set models {npn13G2 sg13_hv_pmos sg13_hv_nmos sg13_lv_nmos rppd rhigh cap_cmim}

# placement, in xschem units
set columns 10
set pitchX 320
set pitchY 280
set groupGap 160

proc fail {where message} {
    puts stderr "generate.tcl: $where: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail [relative $path] "no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write to a temporary file beside the target and rename it, so a failed run
# leaves the previous file whole.
proc write_text {path text} {
    set temporary $path.tmp[pid]
    set channel [open $temporary w]
    try {
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $path
}

# Quote an attribute value for the braces of a .sch record: first as an
# xschem string, then the braces and backslashes of the record itself.
proc quoted {value} {
    set value [string map {\\ \\\\ \" \\\"} $value]
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} "\"$value\""]
}

# symbol reading

# Pins in netlist order: the order of the pin boxes, or sim_pinnumber when
# every pin has one.
proc symbol_pins {path} {
    set pins {}
    set numbered 1
    foreach line [split [read_text $path] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            continue
        }
        set direction inout
        regexp {(?:^|\s)dir=(\S+)} $attributes -> direction
        set number ""
        if {![regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number]} {
            set numbered 0
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend pins [list $name [expr {round($x)}] [expr {round($y)}] $direction $number]
    }
    if {[llength $pins] == 0} {
        fail [relative $path] "symbol has no pins"
    }
    if {$numbered} {
        set pins [lsort -integer -index 4 $pins]
    }
    return $pins
}

# The parameters a symbol writes into the netlist, read from its format string.
proc symbol_parameters {path} {
    set text [read_text $path]
    if {![regexp {\nK \{.*?(?:^|\s)format="([^"]*)"} $text -> format]} {
        fail [relative $path] "symbol has no format string"
    }
    set parameters {}
    foreach {- word} [regexp -all -inline {@([A-Za-z_][A-Za-z0-9_]*)} $format] {
        if {$word ni {spiceprefix name pinlist model symname body}} {
            lappend parameters $word
        }
    }
    return [list $parameters [string match "*@pinlist @body*" $format]]
}

set devices [dict create]
foreach model $models {
    set path [file join $kit $model.sym]
    lassign [symbol_parameters $path] parameters hasBody
    dict set devices $model [dict create \
        pins [symbol_pins $path] parameters $parameters body $hasBody]
}

# netlist reading

# Logical lines with the number of their first physical line. Continuations
# are joined and trailing $ or ; comments dropped.
proc logical_lines {path} {
    set lines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trimright $line]
        if {$number > 1 && ![string match {[*]*} [string trimleft $line]]} {
            regsub {\s[$;].*$} $line "" line
        }
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

set symbolPins {}
foreach pin [symbol_pins [file join $root xschem $cell.sym]] {
    lappend symbolPins [lindex $pin 0]
}

set where [relative $source]
set groups {}
set label ""
set members {}
set names [dict create]
set state before
set ports {}

foreach entry [logical_lines $source] {
    lassign $entry number line
    set card [string trim $line]
    if {$number == 1 || $card eq ""} {
        continue
    }
    if {[string index $card 0] eq "*"} {
        if {$state eq "inside"} {
            set text [string trim [string range $card 1 end]]
            if {[llength $members]} {
                lappend groups [list $label $members]
                set members {}
                set label ""
            }
            set label [string trim "$label $text"]
        }
        continue
    }
    switch -- $state {
        before {
            if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $card -> name portText]
                    || $name ne $cell} {
                fail $where:$number "expected \".subckt $cell\", found \"$card\""
            }
            set ports [regexp -all -inline {\S+} $portText]
            if {$ports ne $symbolPins} {
                fail $where:$number "ports \"$ports\" differ from the pins of xschem/$cell.sym, \"$symbolPins\""
            }
            set state inside
        }
        inside {
            if {[regexp -nocase {^\.ends(\s+(\S+))?$} $card -> - name]} {
                if {$name ne "" && $name ne $cell} {
                    fail $where:$number ".ends names $name, not $cell"
                }
                if {[llength $members]} {
                    lappend groups [list $label $members]
                }
                set state after
                continue
            }
            regsub -all {\s*=\s*} $card = card
            set words [regexp -all -inline {\S+} $card]
            set name [lindex $words 0]
            if {![regexp {^[Xx]([A-Za-z0-9_]+)$} $name -> drawnName]} {
                fail $where:$number "cannot parse \"$line\": only X instances of kit devices are drawn"
            }
            set nodes {}
            set values [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=([-+A-Za-z0-9_.]+)$} $word -> key value]} {
                    if {[dict exists $values $key]} {
                        fail $where:$number "$key is given twice"
                    }
                    dict set values $key $value
                } elseif {[string first = $word] >= 0} {
                    fail $where:$number "cannot parse \"$word\" in \"$line\""
                } elseif {[dict size $values]} {
                    fail $where:$number "cannot parse \"$line\": a node follows the parameters"
                } elseif {![regexp {^[A-Za-z0-9_.!]+$} $word]} {
                    fail $where:$number "cannot parse the node \"$word\" in \"$line\""
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {![dict exists $devices $model]} {
                fail $where:$number "unknown model \"$model\" in \"$line\""
            }
            set device [dict get $devices $model]
            set pinCount [llength [dict get $device pins]]
            set expected [expr {$pinCount + [dict get $device body]}]
            if {[llength $nodes] != $expected} {
                fail $where:$number "$model takes $expected nodes, \"$line\" gives [llength $nodes]"
            }
            set wanted [dict get $device parameters]
            foreach key [dict keys $values] {
                if {$key ni $wanted} {
                    fail $where:$number "$model has no parameter $key in its symbol"
                }
            }
            foreach key $wanted {
                if {![dict exists $values $key]} {
                    fail $where:$number "$model needs $key, \"$line\" does not give it"
                }
            }
            set folded [string tolower $name]
            if {[dict exists $names $folded]} {
                fail $where:$number "$name is used again, first on line [dict get $names $folded]"
            }
            dict set names $folded $number
            lappend members [dict create name $drawnName model $model \
                nodes [lrange $nodes 0 $pinCount-1] body [lrange $nodes $pinCount end] \
                values $values]
        }
        after {
            if {![regexp -nocase {^\.end$} $card]} {
                fail $where:$number "cannot parse \"$line\" after .ends"
            }
        }
    }
}
if {$state eq "before"} {
    fail $where "no .subckt $cell"
}
if {$state eq "inside"} {
    fail $where ".subckt $cell has no .ends"
}
if {[llength $groups] == 0} {
    fail $where ".subckt $cell has no instances"
}

# schematic writing

proc header {comment} {
    return "v {xschem version=3.4.7 file_version=1.2\n* $comment\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc text_record {text x y size} {
    set escaped [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
    return "T {$escaped} $x $y 0 0 $size $size {}\n"
}

# A short wire from the pin outwards and a label at its end. Side pins run
# clear of the device texts, which the kit symbols put on the right.
proc pin_label {x y pinX pinY net index} {
    set px [expr {$x + $pinX}]
    set py [expr {$y + $pinY}]
    if {$pinY == 0 || abs($pinX) > abs($pinY)} {
        if {$pinX < 0} {
            set ex [expr {$px - 40}]
            set orientation "0 0"
        } else {
            set ex [expr {max($px + 40, $x + 100)}]
            set orientation "0 1"
        }
        set ey $py
    } else {
        set ex $px
        if {$pinY < 0} {
            set ey [expr {$py - 30}]
            set orientation "1 0"
        } else {
            set ey [expr {$py + 30}]
            set orientation "3 0"
        }
    }
    set text "N $px $py $ex $ey {lab=$net}\n"
    append text "C {lab_pin.sym} $ex $ey $orientation {name=l$index sig_type=std_logic lab=$net}\n"
    return $text
}

set portSymbols {in ipin.sym out opin.sym inout iopin.sym}
set generated "Generated by xschem/generate.tcl from design/lna_feedback.spice, edit the netlist instead"

set schematic [header $generated]
append schematic [text_record $generated 0 -200 0.6]

set labelIndex 0
set portIndex 0
set y 0
foreach pin [symbol_pins [file join $root xschem $cell.sym]] {
    lassign $pin name - - direction
    incr portIndex
    append schematic "C {[dict get $portSymbols $direction]} -200 $y 0 0 {name=p$portIndex lab=$name}\n"
    incr y 40
}

set y 0
foreach group $groups {
    lassign $group label members
    if {$label ne ""} {
        append schematic [text_record $label 0 [expr {$y - 40}] 0.5]
    }
    set y [expr {$y + 120}]
    set column 0
    foreach member $members {
        if {$column == $columns} {
            set column 0
            incr y $pitchY
        }
        set x [expr {$column * $pitchX + 100}]
        set model [dict get $member model]
        set attributes "name=[dict get $member name] model=$model spiceprefix=X"
        dict for {key value} [dict get $member values] {
            append attributes " $key=$value"
        }
        if {[llength [dict get $member body]]} {
            append attributes " body=[dict get $member body]"
        }
        append schematic "C {sg13g2_pr/$model.sym} $x $y 0 0 {$attributes}\n"
        foreach pin [dict get $devices $model pins] net [dict get $member nodes] {
            lassign $pin - pinX pinY
            incr labelIndex
            append schematic [pin_label $x $y $pinX $pinY $net $labelIndex]
        }
        incr column
    }
    set y [expr {$y + $pitchY + $groupGap}]
}
write_text $blockSchematic $schematic
if {!$withBenches} {
    exit 0
}

# benches

foreach bench $benchNames {
    set body [file join $root xschem benches $bench.cir]
    if {![file exists $body]} {
        file delete [file join $root xschem benches $bench.sch]
        continue
    }
    set bodyText [read_text $body]
    set number 0
    foreach line [split $bodyText \n] {
        incr number
        if {[regexp -nocase {^\s*xdut\s} $line]} {
            fail [relative $body]:$number "the bench body must not instantiate the DUT, the schematic adds \"$dutLine\""
        }
    }
    set generated "Generated by xschem/generate.tcl from xschem/benches/$bench.cir and xschem/$cell.sym, edit those instead"
    set schematic [header $generated]
    append schematic [text_record $generated -200 -300 0.5]

    # The DUT is netlisted as a line only: the block comes from its own
    # netlist, as signoff supplies it.
    append schematic "C {$cell.sym} 0 0 0 0 {name=xdut spice_primitive=true}\n"
    set labelIndex 0
    foreach pin [symbol_pins [file join $root xschem $cell.sym]] {
        lassign $pin name pinX pinY
        incr labelIndex
        append schematic [pin_label 0 0 $pinX $pinY $name $labelIndex]
    }
    append schematic "C {code_shown.sym} 300 -200 0 0 {name=BENCH only_toplevel=true value=[quoted $bodyText]}\n"
    write_text [file join $root xschem benches $bench.sch] $schematic
}
