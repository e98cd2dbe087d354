# Verilog-A model of lna_feedback against the schematic, typical corner at 27 C

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::spiceout

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set source [file join $root model lna_feedback.va]
set osdi [file join $root build model lna_feedback.osdi]
set wrapper [file join $root tests cases model lna_feedback_va.spice]
set netlist [file join $root build netlist lna_feedback.spice]
set models [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice models]

# figure, limit and whether the limit is in dB or a fraction of the schematic
set limits {
    s11_max_db {1.5 dB}
    s21_db {0.3 dB}
    s12_max_db {2.0 dB}
    s22_max_db {2.0 dB}
    nf_max_db {0.2 dB}
    idd_ma {0.02 fraction}
    idd_pd_ua {0.20 fraction}
}
set benchFigures {
    sparam {s11_max_db s21_db s12_max_db s22_max_db}
    noise {nf_max_db}
    supply {idd_ma idd_pd_ua}
}
set powerDownLimitDb -20.0

proc agree {name model schematic} {
    if {![dict exists $::limits $name]} {
        error "$name: no limit for this figure"
    }
    foreach value [list $model $schematic] {
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
    }
    lassign [dict get $::limits $name] limit kind
    if {$kind eq "dB"} {
        set difference [expr {$model - $schematic}]
        set shown [format "%+.3f dB" $difference]
    } else {
        if {$schematic == 0} {
            error "$name: the schematic reads 0, so no fraction can be taken"
        }
        set difference [expr {($model - $schematic) / abs($schematic)}]
        set shown [format "%+.2f %%" [expr {100.0 * $difference}]]
    }
    if {abs($difference) > $limit} {
        error [format "%s: model %.6g is %s from the schematic's %.6g (limit %g %s)" \
            $name $model $shown $schematic $limit $kind]
    }
    return ok
}

# Every figure with a limit must be in both dicts; all that disagree are named.
proc agree_all {model schematic} {
    set failures {}
    foreach name [dict keys $::limits] {
        foreach {side figures} [list model $model schematic $schematic] {
            if {![dict exists $figures $name]} {
                error "$name: the $side gave no value"
            }
        }
        if {[catch {agree $name [dict get $model $name] [dict get $schematic $name]} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return ok
}

proc at_most {name value limit} {
    if {![string is double -strict $value]} {
        error "$name: '$value' is not a number"
    }
    if {$value > $limit} {
        error [format "%s: %.6g is above %g" $name $value $limit]
    }
    return ok
}

# decks

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing, run make netlist"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# The netlisted bench without its title and its own DUT line, as design/sim.sh
# uses it. A replacement is a pair of exact lines that must occur once.
proc bench_body {bench {replacements {}}} {
    set lines [lrange [split [read_text [file join $::root build benches $bench.spice]] \n] 1 end]
    set kept {}
    set instances 0
    set nodeset 0
    foreach line $lines {
        if {[regexp -nocase {^xdut\s} $line]} {
            incr instances
            continue
        }

        # The bench's starting values name nets that the model does not
        # have, and ngspice refuses a substituted value on a missing node.
        if {[regexp -nocase {^\.nodeset\M} $line]} {
            set nodeset 1
            continue
        }
        if {$nodeset && [string index $line 0] eq "+"} {
            continue
        }
        set nodeset 0
        lappend kept $line
    }
    if {$instances != 1} {
        error "$bench.spice: expected one xdut line, found $instances"
    }
    foreach {from to} $replacements {
        set at [lsearch -all -exact $kept $from]
        if {[llength $at] != 1} {
            error "$bench.spice: expected the line \"$from\" once, found [llength $at]"
        }
        lset kept [lindex $at 0] $to
    }
    return [join $kept \n]
}

proc schematic_dut {} {
    read_text $::netlist
    set text {}
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerHBT.lib hbt_typ
            cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append text ".lib [file join $::models $library] $section\n"
    }
    append text ".include $::netlist\n"
    return $text
}

proc model_dut {{override {}}} {
    set text [read_text $::wrapper]
    if {$override ne ""} {
        set count [regsub -line {^(N1 .*)$} $text "\\1 $override" text]
        if {$count != 1} {
            error "$::wrapper: expected one N1 line, found $count"
        }
    }
    return $text
}

# Every bench puts a 1 Tohm shunt on each node so that the R/C netlist
# converges. Its leakage (55 pA over the schematic's nodes at typical, 27 C)
# is more than half the power-down current there (90 pA without it), and the
# model has fewer nodes, so both sides run without it.
proc deck {bench dut {replacements {}}} {
    lappend replacements ".option rshunt=1e12" "* no rshunt in the model comparison"
    return [join [list "$bench bench on lna_feedback" \
        ".param vdd=1.5" \
        ".temp 27" \
        $dut \
        "xdut RFIN RFOUT PD VCC GND lna_feedback" \
        [bench_body $bench $replacements]] \n]
}

# One run folder and one thread per ngspice run. The OSDI, when given, is
# loaded from the folder's .spiceinit.
proc run_ngspice {deckText names {library {}}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init: no such file"
    }

    set folder [exec mktemp -d -t pauro-model.XXXXXX]
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    if {$library ne ""} {
        puts $channel "osdi '$library'"
    }
    close $channel
    set channel [open [file join $folder deck.spice] w]
    puts $channel $deckText
    close $channel

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice >& $log} message]
    } finally {
        cd $here
    }
    set unread [catch {pauro::spiceout::figures $log $names} figures]
    if {$status} {
        set reading [expr {$unread ? "; $figures" : ""}]
        error "ngspice failed ($message)$reading, log in $log"
    }
    if {$unread} {
        error $figures
    }
    file delete -force $folder
    return $figures
}

# A run that is meant to fail leaves no folder behind; its error is passed on.
proc run_to_fail {args} {
    if {![catch {run_ngspice {*}$args} message]} {
        error "the run passed"
    }
    if {[regexp {log in (\S+)/run\.log$} $message -> folder]} {
        file delete -force $folder
    }
    error $message
}

# each bench once per side, kept for the cases below
proc side_figures {side} {
    if {[info exists ::sideFigures($side)]} {
        return $::sideFigures($side)
    }
    set all [dict create]
    dict for {bench names} $::benchFigures {
        if {$side eq "model"} {
            set figures [run_ngspice [deck $bench [model_dut]] $names $::osdi]
        } else {
            set figures [run_ngspice [deck $bench [schematic_dut]] $names]
        }
        set all [dict merge $all $figures]
    }
    set ::sideFigures($side) $all
    return $all
}

proc default_gm {} {
    if {![regexp {parameter\s+real\s+gm\s*=\s*([0-9.eE+-]+)} [read_text $::source] -> value]} {
        error "$::source: no default for gm"
    }
    return $value
}

# the comparison on numbers

test model-1.1 {a dB figure inside its limit passes, either side} -body {
    list [agree s21_db 14.99 14.7] [agree s21_db 14.41 14.7]
} -result {ok ok}

test model-1.2 {a dB figure just above its limit fails} -body {
    agree s21_db 15.01 14.7
} -returnCodes error -result {s21_db: model 15.01 is +0.310 dB from the schematic's 14.7 (limit 0.3 dB)}

test model-1.3 {a dB figure just below its limit fails} -body {
    agree s21_db 14.39 14.7
} -returnCodes error -result {s21_db: model 14.39 is -0.310 dB from the schematic's 14.7 (limit 0.3 dB)}

test model-1.4 {the other dB limits, just inside and just past} -body {
    set results {}
    foreach {name limit} {s11_max_db 1.5 s12_max_db 2.0 s22_max_db 2.0 nf_max_db 0.2} {
        lappend results [agree $name [expr {-10.0 + $limit - 0.001}] -10.0]
        lappend results [agree $name [expr {-10.0 - $limit + 0.001}] -10.0]
        lappend results [catch {agree $name [expr {-10.0 + $limit + 0.001}] -10.0}]
        lappend results [catch {agree $name [expr {-10.0 - $limit - 0.001}] -10.0}]
    }
    return $results
} -result {ok ok 1 1 ok ok 1 1 ok ok 1 1 ok ok 1 1}

test model-1.5 {a current inside its fraction passes, either side} -body {
    list [agree idd_ma 3.319 3.255] [agree idd_ma 3.191 3.255] \
        [agree idd_pd_ua 1.19e-4 1.0e-4] [agree idd_pd_ua 0.81e-4 1.0e-4]
} -result {ok ok ok ok}

test model-1.6 {a current just above its fraction fails} -body {
    agree idd_ma 3.3202 3.255
} -returnCodes error -result {idd_ma: model 3.3202 is +2.00 % from the schematic's 3.255 (limit 0.02 fraction)}

test model-1.7 {a current just below its fraction fails} -body {
    agree idd_pd_ua 0.79e-4 1.0e-4
} -returnCodes error -result {idd_pd_ua: model 7.9e-05 is -21.00 % from the schematic's 0.0001 (limit 0.2 fraction)}

test model-1.8 {a garbled value fails} -body {
    agree s21_db 14.7 14,7
} -returnCodes error -result {s21_db: '14,7' is not a number}

test model-1.9 {a fraction of a schematic zero fails} -body {
    agree idd_pd_ua 0 0
} -returnCodes error -result {idd_pd_ua: the schematic reads 0, so no fraction can be taken}

test model-1.10 {a figure without a limit fails} -body {
    agree s21_min_db 14.7 14.7
} -returnCodes error -result {s21_min_db: no limit for this figure}

test model-1.11 {a figure missing on either side fails} -body {
    set full {s11_max_db -14 s21_db 14.7 s12_max_db -28 s22_max_db -11 nf_max_db 2 idd_ma 3.2 idd_pd_ua 1e-4}
    set short [dict remove $full nf_max_db]
    list [catch {agree_all $short $full} first] $first [catch {agree_all $full $short} second] $second
} -result {1 {nf_max_db: the model gave no value} 1 {nf_max_db: the schematic gave no value}}

test model-1.12 {every figure outside its limit is named} -body {
    set schematic {s11_max_db -14 s21_db 14.7 s12_max_db -28 s22_max_db -11 nf_max_db 2 idd_ma 3.2 idd_pd_ua 1e-4}
    set model [dict replace $schematic s21_db 14.2 idd_ma 3.0]
    agree_all $model $schematic
} -returnCodes error -match glob -result {s21_db: model 14.2 is -0.500 dB*; idd_ma: model 3 is -6.25 %*}

test model-1.13 {the power-down check, just inside and just past} -body {
    list [at_most s21_db -20.001 -20.0] [catch {at_most s21_db -19.999 -20.0} message] $message
} -result {ok 1 {s21_db: -19.999 is above -20}}

# the library

test model-2.1 {model/build.sh compiles the model} -body {
    exec sh [file join $root model build.sh] 2>@1
    expr {[file size $osdi] > 0}
} -result 1

test model-2.2 {model/build.sh fails on a source that does not compile} -setup {
    set scratch [exec mktemp -d -t pauro-model-build.XXXXXX]
    set text [read_text $source]
    if {[regsub {gm \* V\(lag, GND\)} $text {gm * W(lag, GND)} text] != 1} {
        error "$source: the forward term was not found"
    }
    set channel [open [file join $scratch broken.va] w]
    puts $channel $text
    close $channel
} -body {
    list [catch {exec sh [file join $root model build.sh] [file join $scratch broken.va] \
        [file join $scratch broken.osdi] 2>@1} message] \
        [string match "*build.sh: openvaf failed on*" $message] \
        [file exists [file join $scratch broken.osdi]]
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

test model-2.3 {a missing OSDI library fails the run} -body {
    run_to_fail [deck sparam [model_dut]] {s21_db} [file join [tcltest::temporaryDirectory] missing.osdi]
} -returnCodes error -match glob -result {*Error opening osdi lib*missing.osdi*No such file*}

test model-2.4 {an OSDI library that is not one fails the run} -setup {
    set garbled [makeFile "not a shared library" garbled.osdi]
} -body {
    run_to_fail [deck sparam [model_dut]] {s21_db} $garbled
} -cleanup {
    removeFile garbled.osdi
} -returnCodes error -match glob -result {*Error opening osdi lib*garbled.osdi*}

test model-2.5 {a truncated copy of the OSDI library fails the run} -setup {
    set truncated [file join [tcltest::temporaryDirectory] truncated.osdi]
    set input [open $osdi rb]
    set output [open $truncated wb]
    puts -nonewline $output [read $input 4096]
    close $input
    close $output
} -body {
    run_to_fail [deck sparam [model_dut]] {s21_db} $truncated
} -cleanup {
    file delete $truncated
} -returnCodes error -match glob -result {ngspice failed (*)*, log in *}

# model against schematic

test model-3.1 {the model agrees with the schematic at the typical corner, 27 C} -body {
    if {![file isfile $osdi]} {
        error "$osdi is missing, run make model"
    }
    set model [side_figures model]
    set schematic [side_figures schematic]
    dict for {name limit} $limits {
        puts [format "model.test: %-11s model %-12.6g schematic %.6g" $name \
            [dict get $model $name] [dict get $schematic $name]]
    }
    agree_all $model $schematic
} -result ok

test model-3.2 {S21 of the model in power-down is below -20 dB} -body {
    set deckText [deck sparam [model_dut] {{VPD PD 0 0} {VPD PD 0 {vdd}}}]
    set figures [run_ngspice $deckText {s21_db} $osdi]
    puts "model.test: power-down s21_db [dict get $figures s21_db]"
    at_most s21_db [dict get $figures s21_db] $powerDownLimitDb
} -result ok

# A copy with half the gain is an instance override on the wrapper's N1 line.
test model-4.1 {the model with half its gm fails the comparison} -body {
    set half [expr {[default_gm] / 2.0}]
    set model [dict create]
    dict for {bench names} $benchFigures {
        set model [dict merge $model [run_ngspice [deck $bench [model_dut "gm=$half"]] $names $osdi]]
    }
    agree_all $model [side_figures schematic]
} -returnCodes error -match glob -result {*s21_db: model * is -* dB from the schematic's*}

cleanupTests
