# cw_input_full's table from signoff run folders made from one template run (run_log.txt
# stands for run.log, which .gitignore leaves out)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set template [file join $root tests cases cw_current]
source [file join $root scripts cw_current.tcl]

proc read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# A signoff --out folder with one run at each point. Changes is a dict of
# point ("corner temp vdd") to a list of {pattern replacement} on its run.log,
# or {cells NAME} to take another cells file.
proc make_runs {name points {changes {}}} {
    set out [file join [temporaryDirectory] $name]
    file delete -force $out
    foreach point $points {
        lassign $point corner temp vdd
        set run [file join $out spec cw_input_full ${corner}_temp_[format %.1f $temp]]
        if {$vdd != 1.5} {
            append run _vdd_$vdd
        }
        file mkdir $run
        set deck [read_text [file join $::template run.sp]]
        regsub -line {^\.temp .*$} $deck ".temp [format %.1f $temp]" deck
        regsub -line {^\.param vdd=.*$} $deck ".param vdd=$vdd" deck
        write_text [file join $run run.sp] $deck
        set cells cells.spice
        set log [read_text [file join $::template run_log.txt]]
        if {[dict exists $changes $point]} {
            foreach {pattern replacement} [dict get $changes $point] {
                if {$pattern eq "cells"} {
                    set cells $replacement
                } elseif {![regsub -line $pattern $log $replacement log]} {
                    error "the template log has no line for $pattern"
                }
            }
        }
        file copy [file join $::template $cells] [file join $run cells.spice]
        write_text [file join $run run.log] $log
    }
    return $out
}

set corners {typical slow fast slow_devices_fast_passives fast_devices_slow_passives}
set points {}
foreach corner $corners {
    foreach temp {-40 27 125} {
        lappend points [list $corner $temp 1.5]
    }
}
set crossing {fast 125 1.575}

proc table {folders} {
    set output [file join [temporaryDirectory] cw_current.csv]
    set arguments [list $output 0123abc]
    foreach folder $folders {
        lappend arguments $folder "signoff sim for [file tail $folder]"
    }
    ::cwcurrent::main $arguments
    set lines [split [string trimright [read_text $output] \n] \n]
    file delete $output
    return $lines
}

# whole table

test cw_current-1.1 {every point in the specification's order, the crossing after its own temperature} -body {
    set lines [table [list [make_runs full [concat [list $crossing] $points]]]]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex $lines 11] \
        [lindex $lines 12] [lindex $lines end]
} -result [list 19 {# run: signoff sim for full, R/C netlist of 0123abc} \
    corner,temp,vdd,idd_quiet_ma,idd_cw_ma,idd_rise_pct,idd_drift_pct,seconds \
    typical,-40,1.5,3.7,3.9,5.405405,0.001,512.5 fast,125,1.5,3.7,3.9,5.405405,0.001,512.5 \
    fast,125,1.575,3.7,3.9,5.405405,0.001,512.5 fast_devices_slow_passives,125,1.5,3.7,3.9,5.405405,0.001,512.5]

test cw_current-1.2 {runs from two folders, each named} -body {
    set lines [table [list [make_runs main $points] [make_runs high [list $crossing]]]]
    list [llength $lines] [lrange $lines 1 2]
} -result {20 {{# run: signoff sim for main, R/C netlist of 0123abc} {# run: signoff sim for high, R/C netlist of 0123abc}}}

# drift limit

test cw_current-2.1 {a drift just inside 0.05 % either way is kept} -body {
    set out [make_runs inside $points [dict create \
        {slow 27 1.5} {{^idd_drift_pct = .*$} {idd_drift_pct = 4.99e-02}} \
        {fast -40 1.5} {{^idd_drift_pct = .*$} {idd_drift_pct = -4.99e-02}}]]
    llength [table [list $out]]
} -result 18

test cw_current-2.2 {a drift just past 0.05 % fails} -body {
    table [list [make_runs past $points [dict create \
        {slow 27 1.5} {{^idd_drift_pct = .*$} {idd_drift_pct = 5.01e-02}}]]]
} -returnCodes error -match glob -result {*slow_temp_27.0/run.log: the current drifts by 0.0501 % *}

test cw_current-2.3 {a drift just past -0.05 % fails} -body {
    table [list [make_runs past_down $points [dict create \
        {fast -40 1.5} {{^idd_drift_pct = .*$} {idd_drift_pct = -5.01e-02}}]]]
} -returnCodes error -match glob -result {*fast_temp_-40.0/run.log: the current drifts by -0.0501 % *}

# missing and garbled runs

test cw_current-3.1 {a missing point fails with its name} -body {
    table [list [make_runs short [lrange $points 0 end-1]]]
} -returnCodes error -match glob -result {*no run at fast_devices_slow_passives 125 C}

test cw_current-3.2 {a missing folder fails} -body {
    table [list [file join [temporaryDirectory] none]]
} -returnCodes error -match glob -result {*none/spec/cw_input_full: no such folder}

test cw_current-3.3 {a garbled figure fails with its line} -body {
    table [list [make_runs garbled $points [dict create \
        {typical 125 1.5} {{^idd_cw_ma = .*$} {idd_cw_ma = 3.9e+0x}}]]]
} -returnCodes error -match glob -result {*typical_temp_125.0/run.log:4: idd_cw_ma is not a number: "3.9e+0x"}

test cw_current-3.4 {a run that printed no figures fails} -body {
    table [list [make_runs cut $points [dict create \
        {slow 125 1.5} {{^idd_(quiet|cw)_ma = .*$} {}}]]]
} -returnCodes error -match glob -result {*slow_temp_125.0/run.log:*: no line gives idd_quiet_ma}

test cw_current-3.5 {a run that ngspice stopped fails} -body {
    table [list [make_runs stopped $points [dict create \
        {slow 125 1.5} {{^Note: .*$} {tran simulation(s) aborted}}]]]
} -returnCodes error -match glob -result {*slow_temp_125.0/run.log:8: ngspice reports an error: *}

test cw_current-3.6 {a run without its analysis time fails} -body {
    table [list [make_runs untimed $points [dict create \
        {slow 125 1.5} {{^Total analysis.*$} {}}]]]
} -returnCodes error -match glob -result {*slow_temp_125.0/run.log: expected one analysis time, found 0}

test cw_current-3.7 {a run on the schematic netlist fails} -body {
    table [list [make_runs schematic $points [dict create {typical 27 1.5} {cells cells_schematic.spice}]]]
} -returnCodes error -match glob -result {*typical_temp_27.0/cells.spice: not the R/C-extracted netlist}

test cw_current-3.8 {a point run twice fails} -body {
    table [list [make_runs first $points] [make_runs second [list {slow 27 1.5}]]]
} -returnCodes error -match glob -result {*second/spec/cw_input_full/slow_temp_27.0: slow, 27, 1.5 was run twice}

test cw_current-3.9 {an unknown corner fails} -body {
    table [list [make_runs unknown [concat $points [list {nokit_corner 27 1.5}]]]]
} -returnCodes error -match glob -result {*nokit_corner_temp_27.0: nokit_corner is not a corner of the specification}

test cw_current-3.10 {a bad commit fails} -body {
    ::cwcurrent::main [list [file join [temporaryDirectory] x.csv] HEAD [make_runs commit $points] x]
} -returnCodes error -result {'HEAD' is not a commit}

cleanupTests
