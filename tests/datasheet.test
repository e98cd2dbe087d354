# Datasheet generator on small value files

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root scripts datasheet.tcl]

proc row_of {path name} {
    lassign [::datasheet::read_values $path] values
    ::datasheet::summary [dict get $values $name]
}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} {
            return $line
        }
    }
    error "no line for $name"
}

# least, greatest and typical

test datasheet-1.1 {least and greatest with values rising} -body {
    set summary [row_of [file join $cases order_up.csv] s21_center]
    list [dict get $summary least] [dict get $summary greatest] [dict get $summary typical]
} -result {{{typical temp=-40} 14.0} {{slow temp=125} 15.0} 14.5}

test datasheet-1.2 {the same values falling} -body {
    set summary [row_of [file join $cases order_down.csv] s21_center]
    list [dict get $summary least] [dict get $summary greatest] [dict get $summary typical]
} -result {{{typical temp=-40} 14.0} {{slow temp=125} 15.0} 14.5}

# limits

test datasheet-2.1 {just inside the limits is met} -body {
    set rows [::datasheet::spec_rows [file join $root signoff lna_feedback.limits.toml]]
    foreach row $rows {
        if {[dict get $row name] eq "nf_band"} {
            return [::datasheet::verdict $row [row_of [file join $cases order_up.csv] nf_band]]
        }
    }
} -result met

test datasheet-2.2 {just past a least and a greatest limit is missed} -body {
    set rows [::datasheet::spec_rows [file join $root signoff lna_feedback.limits.toml]]
    set result {}
    foreach row $rows {
        if {[dict get $row name] in {s21_center nf_band}} {
            lappend result [dict get $row name] \
                [::datasheet::verdict $row [row_of [file join $cases past_limit.csv] [dict get $row name]]]
        }
    }
    return $result
} -result {s21_center missed nf_band missed}

test datasheet-2.3 {a stretch row past its limit is a missed stretch row} -body {
    set row [dict create name s12_band max -30 stretch true]
    ::datasheet::verdict $row [::datasheet::summary {{a -29.0} {b -31.0}}]
} -result {missed (stretch)}

# extraction

test datasheet-2.4 {the cell's parasitics key is read} -body {
    ::datasheet::parasitics [file join $cases parasitics_rc.toml]
} -result rc

test datasheet-2.5 {a cell without the key has signoff's default} -body {
    ::datasheet::parasitics [file join $cases parasitics_default.toml]
} -result c

test datasheet-2.6 {an unknown extraction fails with its line} -body {
    ::datasheet::parasitics [file join $cases parasitics_bad.toml]
} -returnCodes error -match glob -result {*parasitics_bad.toml:4: parasitics must be "c" or "rc", not "rcc"}

test datasheet-2.7 {an unquoted value fails with its line} -body {
    ::datasheet::parasitics [file join $cases parasitics_unquoted.toml]
} -returnCodes error -match glob -result {*parasitics_unquoted.toml:3: parasitics must be*}

# whole file

test datasheet-3.1 {the generated table names the run and holds each row} -body {
    set output [file join [temporaryDirectory] datasheet.md]
    exec tclsh [file join $root scripts datasheet.tcl] [file join $cases order_up.csv] \
        [file join $cases report.json] $output 0123abc
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list [string match "*(signoff 1.6c) on commit 0123abc*" $text] \
        [string match "*the layout with the resistance and capacitance of its wires*" $text] \
        [string match "*| 14 (typical temp=-40) | 14.5 | 15 (slow temp=125) | dB | at least 12 | met |" \
            [line_of $text s21_center]] \
        [string match "*| not measured |" [line_of $text vce_max]]
} -result {1 1 1 1}

# bad input

test datasheet-4.1 {a missing value file fails} -body {
    ::datasheet::read_values [file join $cases none.csv]
} -returnCodes error -match glob -result {*none.csv: no such file}

test datasheet-4.2 {a line with a field missing fails with its line} -body {
    ::datasheet::read_values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv:2: expected 5 fields, got 4}

test datasheet-4.3 {a value that is no number fails} -body {
    ::datasheet::read_values [file join $cases not_number.csv]
} -returnCodes error -match glob -result {*not_number.csv:2: value 'fourteen' of s21_center is not a number}

test datasheet-4.4 {an unknown header fails} -body {
    ::datasheet::read_values [file join $cases bad_header.csv]
} -returnCodes error -match glob -result {*bad_header.csv:1: unexpected header*}

test datasheet-4.5 {a value from the schematic netlist fails} -body {
    ::datasheet::read_values [file join $cases schematic.csv]
} -returnCodes error -match glob -result {*schematic.csv:2: s21_center was measured on the 'schematic' netlist*}

test datasheet-4.6 {a file with no values fails} -body {
    ::datasheet::read_values [file join $cases empty.csv]
} -returnCodes error -match glob -result {*empty.csv: no values}

test datasheet-4.7 {a failed run leaves an earlier datasheet whole} -body {
    set output [file join [temporaryDirectory] kept.md]
    set channel [open $output w]
    puts -nonewline $channel "earlier"
    close $channel
    set status [catch {
        exec tclsh [file join $root scripts datasheet.tcl] [file join $cases garbled.csv] \
            [file join $cases report.json] $output 0123abc
    }]
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list $status $text [file exists $output.tmp]
} -result {1 earlier 0}

cleanupTests
