# design/settling: the partial-dip deck against its generator, and short_dips.cir through dips.sh

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set settling [file join $root design settling]
set cases [file join $root tests cases dips]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set folder [file join [temporaryDirectory] dips]
file delete -force $folder
file mkdir $folder

proc read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# partial_dips.py

test partial-1.1 {the committed deck is what the generator writes from the startup bench} -body {
    set output [file join $::folder partial_dips.cir]
    exec $::python [file join $::settling partial_dips.py] \
        [file join $::root xschem benches startup.cir] $output
    expr {[read_file $output] eq [read_file [file join $::settling partial_dips.cir]]}
} -result 1

test partial-1.2 {a bench without its case table fails and leaves the old deck alone} -body {
    set bench [file join $::folder garbled.cir]
    set output [file join $::folder kept.cir]
    write_file $bench "* a bench\n.control\nforeach i 1 2 3 4 5\n.endc\n"
    write_file $output "old deck\n"
    set status [catch {exec $::python [file join $::settling partial_dips.py] $bench $output} message]
    list $status [string match "*garbled.cir: no case table*" $message] [read_file $output]
} -result [list 1 1 "old deck\n"]

test partial-1.3 {a missing bench fails naming it} -body {
    set status [catch {exec $::python [file join $::settling partial_dips.py] \
        [file join $::folder none.cir] [file join $::folder out.cir]} message]
    list $status [string match "*none.cir: No such file*" $message]
} -result {1 1}

# dips.sh

proc dips {args} {
    set here [pwd]
    cd $::folder
    try {
        return [exec sh [file join $::settling dips.sh] {*}$args 2>@1]
    } finally {
        cd $here
    }
}

# A stand-in whose device voltages are short pulses, each source giving a
# collector-emitter voltage directly: each run prints five cases, all with the
# largest pulse after the dip.
proc short_run {params} {
    set netlist [file join $::folder standin.spice]
    set lines [list [read_file [file join $::cases short_standin.spice]]]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    write_file $netlist [join $lines \n]\n
    set values {}
    foreach line [split [dips [file join $::settling short_dips.cir] $netlist typical 27] \n] {
        if {[regexp {case dip to \S+ V for \S+: vce_max (\S+) V} $line -> value]} {
            lappend values [format %.4f $value]
        }
    }
    return $values
}

set zero {q1_early 0 q1_late 0 q2_late 0 q3_late 0 qb_late 0}

test short-1.1 {Q1 after the dip above Q2} -body {
    short_run [dict merge $zero {q1_late 1.31 q2_late 1.21}]
} -result {1.3100 1.3100 1.3100 1.3100 1.3100}

test short-1.2 {Q2 after the dip above Q1} -body {
    short_run [dict merge $zero {q1_late 1.21 q2_late 1.82}]
} -result {1.8200 1.8200 1.8200 1.8200 1.8200}

test short-1.3 {a larger pulse before the dip is left out} -body {
    short_run [dict merge $zero {q1_early 1.9 q1_late 0.7}]
} -result {0.7000 0.7000 0.7000 0.7000 0.7000}

test short-1.4 {QB and Q3 are read too} -body {
    list [lindex [short_run [dict merge $zero {q3_late 1.41}]] 0] \
        [lindex [short_run [dict merge $zero {qb_late 1.52}]] 0]
} -result {1.4100 1.5200}

test short-2.1 {no arguments is a usage error} -body {
    list [catch {dips} message] [string match "*usage: sh design/settling/dips.sh*" $message]
} -result {1 1}

test short-2.2 {a missing netlist fails naming it} -body {
    list [catch {dips [file join $::settling short_dips.cir] [file join $::folder none.spice] typical 27} message] \
        [string match "*no file*none.spice*" $message]
} -result {1 1}

test short-2.3 {an unknown corner fails} -body {
    list [catch {dips [file join $::settling short_dips.cir] [file join $::cases short_standin.spice] nokit 27} message] \
        [string match "*unknown corner 'nokit'*" $message]
} -result {1 1}

file delete -force $folder
cleanupTests
