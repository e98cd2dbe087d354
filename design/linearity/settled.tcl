# Single-tone compression of the linearity bench with every level settled
#   tclsh design/linearity/settled.tcl run CORNER ?SETTLE_NS? ?SIM_FOLDER?
#   tclsh design/linearity/settled.tcl level CORNER LEVEL_DBM SETTLE_NS ?SIM_FOLDER?
#   tclsh design/linearity/settled.tcl table OUTPUT.csv SETTLE_NS CORNER...
#   tclsh design/linearity/settled.tcl moved SETTLE_NS CORNER...

package require Tcl 8.6

namespace eval ::settled {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable simFolder [file join $root build signoff lna_feedback.sim.linearity]
    variable runFolder [file join $root build linearity_settled]

    # 40 points a period at 2.44 GHz, as in the bench. The gain is read over
    # the last 10 periods, and again 50 and 100 periods (20.5 and 41 ns)
    # earlier to show that it has stopped moving.
    variable frequency 2.44e9
    variable window 10
    variable backs {0 50 100}

    # what may still move between the read window and the one 50 periods earlier
    variable gainTolerance 0.003
    variable voltTolerance 0.2e-3

    variable levelNames {level_dbm gain_db e2_v b1_v gain_db_back50 e2_v_back50 b1_v_back50
        gain_db_back100 e2_v_back100 b1_v_back100}
    variable resultNames {temp settle_ns bench_p1db_dbm settled_p1db_dbm error_db check_level_dbm
        check_compression_db refined_p1db_dbm}
    variable header {corner,temp,bench_p1db_dbm,settled_p1db_dbm,error_db,check_level_dbm,check_compression_db,refined_p1db_dbm}
}

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
lappend auto_path [file join $::settled::root lib]
package require pauro::spiceout

proc ::settled::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::settled::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# The bench deck up to its amplitude function, its temperature and the levels
# of its single tone, from the deck that signoff ran.
proc ::settled::bench_parts {path} {
    set head {}
    set temp ""
    set levels {}
    set found 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        lappend head $line
        if {[regexp {^\.temp\s+(\S+)\s*$} $line -> value]} {
            if {$temp ne "" || ![string is double -strict $value]} {
                error "$path:$number: a second or unreadable .temp line"
            }
            set temp $value
        }
        if {[regexp {^\.param\s+lfirst=(\S+)\s+lstart=(\S+)\s+lstep=(\S+)\s+levels=(\S+)\s*$} $line \
                -> first start step count]} {
            foreach value [list $first $start $step] {
                if {![string is double -strict $value]} {
                    error "$path:$number: a level that is not a number: $line"
                }
            }
            if {![string is integer -strict $count] || $count < 1} {
                error "$path:$number: levels must be a whole number of at least 1: $line"
            }
            set levels [list [expr {double($first)}]]
            for {set index 0} {$index < $count} {incr index} {
                lappend levels [expr {$start + $index * $step}]
            }
        }
        if {[string match {define amplitude(*} $line]} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "$path: no amplitude function to stop at"
    }
    if {$temp eq ""} {
        error "$path: no .temp line"
    }
    if {![llength $levels]} {
        error "$path: no .param line with lfirst, lstart, lstep and levels"
    }
    return [dict create head [join $head \n] temp $temp levels $levels]
}

# Read window of 10 periods ending back periods before the end of the run
proc ::settled::window_lines {periods back suffix} {
    variable window
    set start [expr {40 * ($periods - $back - $window)}]
    set end [expr {$start + 40 * $window - 1}]
    if {$start < 0} {
        error "a run of $periods periods has no window $back periods before its end"
    }
    return [list \
        "let emf = v(src)\[$start,$end\]" \
        "let out = v(rfout)\[$start,$end\]" \
        "let phase = 2 * pi * (time\[$start,$end\] - time\[$start\])" \
        "let source = amplitude(emf, phase * 2.44e9)" \
        "let gain_db$suffix = 20 * log10(2 * amplitude(out, phase * 2.44e9) / source)" \
        "let e2_v$suffix = mean(v(xdut.e2)\[$start,$end\])" \
        "let b1_v$suffix = mean(v(xdut.b1)\[$start,$end\])"]
}

# One level held from the operating point for the given number of periods
proc ::settled::level_deck {head level periods} {
    variable backs
    set lines [list $head \
        "alterparam tones=0" "alterparam single=1" \
        "alterparam lfirst=$level" "alterparam lstart=$level" "alterparam lstep=0" "reset" \
        "save v(src) v(rfout) v(xdut.e2) v(xdut.b1)" \
        "let step = 1 / (40 * 2.44e9)" \
        "let stop = [expr {40 * $periods}] * step" \
        {tran $&step $&stop} \
        "linearize v(src) v(rfout) v(xdut.e2) v(xdut.b1)"]
    set names {}
    foreach back $backs {
        set suffix [expr {$back == 0 ? "" : "_back$back"}]
        lappend lines {*}[window_lines $periods $back $suffix]
        if {$back == 0} {
            lappend lines "let level_dbm = 10 * log10(source * source / 0.4)"
            lappend names level_dbm
        }
        lappend names gain_db$suffix e2_v$suffix b1_v$suffix
    }
    lappend lines "print [join $names]" ".endc" ".end"
    return [join $lines \n]\n
}

# An empty string when gain, e2 and b1 have stopped moving, else what moved
proc ::settled::unsettled {figures} {
    variable gainTolerance
    variable voltTolerance
    set moved {}
    set change [expr {[dict get $figures gain_db] - [dict get $figures gain_db_back50]}]
    if {abs($change) > $gainTolerance} {
        lappend moved [format "gain by %.4f dB" $change]
    }
    foreach node {e2 b1} {
        set change [expr {[dict get $figures ${node}_v] - [dict get $figures ${node}_v_back50]}]
        if {abs($change) > $voltTolerance} {
            lappend moved [format "%s by %.3f mV" $node [expr {1e3 * $change}]]
        }
    }
    return [join $moved ", "]
}

# Input 1 dB compression point from {level_dbm gain_db} pairs, the first of
# them the small-signal reference, as the bench finds it: the first level
# whose gain is 1 dB down, interpolated linearly in input power from the
# level before it.
proc ::settled::p1db {points} {
    if {[llength $points] < 2} {
        error "need a reference level and at least one more"
    }
    set reference [lindex $points 0 1]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index] level gain
        set drop [expr {$reference - $gain}]
        if {$drop < 1.0} {
            continue
        }
        lassign [lindex $points $index-1] lowLevel lowGain
        set ratio [expr {10 ** (($gain - $reference) / 20.0)}]
        set lowRatio [expr {10 ** (($lowGain - $reference) / 20.0)}]
        set limit [expr {10 ** (-1 / 20.0)}]
        set fraction [expr {($lowRatio - $limit) / ($lowRatio - $ratio)}]
        set low [expr {10 ** ($lowLevel / 10.0)}]
        set high [expr {10 ** ($level / 10.0)}]
        return [expr {10 * log10($low + $fraction * ($high - $low))}]
    }
    error "no 1 dB compression up to [lindex $points end 0] dBm"
}

# The same with one more level placed among the others by its input power
proc ::settled::refined {points extra} {
    set rest [lsort -real -index 0 [concat [lrange $points 1 end] [list $extra]]]
    if {[lindex $extra 0] <= [lindex $points 0 0]} {
        error "the extra level [lindex $extra 0] dBm is not above the reference level"
    }
    return [p1db [concat [list [lindex $points 0]] $rest]]
}

# level_dbm and compression_db of the bench's single tone, from its log
proc ::settled::bench_compression {path} {
    set rows {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[regexp {^Index\s+level_dbm\s+compression_db\s*$} $line]} {
            set inside 1
            continue
        }
        if {!$inside || [string match -* $line]} {
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> index level drop]} {
            break
        }
        if {![string is double -strict $level] || ![string is double -strict $drop]} {
            error "$path:$number: not a level and a compression: $line"
        }
        lappend rows [list $level $drop]
    }
    if {![llength $rows]} {
        error "$path: no table of level_dbm and compression_db"
    }
    return $rows
}

proc ::settled::run_level {folder head level periods} {
    variable levelNames
    file mkdir $folder
    write_text [file join $folder deck.sp] [level_deck $head $level $periods]
    file copy -force [file join [file dirname $folder] .spiceinit] [file join $folder .spiceinit]
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b deck.sp > run.log 2>@1}]} {
            error "ngspice failed, see $log"
        }
    } finally {
        cd $here
    }
    set figures [::pauro::spiceout::figures $log $levelNames]
    set moved [unsettled $figures]
    if {$moved ne ""} {
        error "$log: not settled at $level dBm: $moved"
    }
    return $figures
}

proc ::settled::commit {} {
    variable root
    string trim [exec git -C $root rev-parse --short HEAD]
}

# A run folder with the bench's own files, and the deck's head that includes them
proc ::settled::prepare {corner settle sim out} {
    set bench [file join $sim spec linearity $corner]
    set spiceinit [file join $sim spice .spiceinit]
    if {![regexp -line {^set num_threads=1$} [read_text $spiceinit]]} {
        error "$spiceinit: no set num_threads=1"
    }
    if {![string is double -strict $settle] || $settle <= 0} {
        error "SETTLE_NS must be a positive number, not $settle"
    }
    set parts [bench_parts [file join $bench run.sp]]
    set head [string map [list "\n.include cells.spice\n" "\n.include ../bench_cells.spice\n"] \
        [dict get $parts head]]
    if {$head eq [dict get $parts head]} {
        error "[file join $bench run.sp]: no .include cells.spice line"
    }
    file delete -force $out
    file mkdir $out
    foreach name {run.sp run.log cells.spice} {
        file copy [file join $bench $name] [file join $out bench_$name]
    }
    file copy $spiceinit [file join $out .spiceinit]
    dict set parts head $head
    return $parts
}

proc ::settled::periods {settle} {
    variable frequency
    expr {int(round($settle * 1e-9 * $frequency))}
}

proc ::settled::run {corner settle sim} {
    variable runFolder
    set out [file join $runFolder ${corner}_${settle}ns]
    set parts [prepare $corner $settle $sim $out]
    set head [dict get $parts head]
    set benchLog [file join $out bench_run.log]
    set benchFigure [dict get [::pauro::spiceout::figures $benchLog p1db_dbm] p1db_dbm]
    set benchRows [bench_compression $benchLog]
    set periods [periods $settle]
    if {[llength $benchRows] != [llength [dict get $parts levels]]} {
        error "$benchLog: [llength $benchRows] levels in the bench's table, not\
            [llength [dict get $parts levels]]"
    }

    set points {}
    set table {}
    set index 0
    foreach level [dict get $parts levels] {
        set figures [run_level [file join $out level_$index] $head $level $periods]
        lappend points [list [dict get $figures level_dbm] [dict get $figures gain_db]]
        lappend table [list $level $figures]
        incr index
    }
    set settledFigure [p1db $points]

    # one more level at the settled figure, to see how far the interpolation is off
    set check [format %.2f $settledFigure]
    set figures [run_level [file join $out check] $head $check $periods]
    set checkPoint [list [dict get $figures level_dbm] [dict get $figures gain_db]]
    set checkDrop [expr {[lindex $points 0 1] - [dict get $figures gain_db]}]
    set refinedFigure [refined $points $checkPoint]

    set reference [lindex $table 0 1]
    set lines [list "commit = [commit]" "corner = $corner"]
    foreach {name value} [list temp [dict get $parts temp] settle_ns $settle \
            bench_p1db_dbm $benchFigure settled_p1db_dbm $settledFigure \
            error_db [expr {$benchFigure - $settledFigure}] check_level_dbm [lindex $checkPoint 0] \
            check_compression_db $checkDrop refined_p1db_dbm $refinedFigure] {
        lappend lines "$name = $value"
    }
    lappend lines "" "level (dBm)  bench drop (dB)  settled drop (dB)  e2 shift (mV)  b1 shift (mV)"
    foreach row $table benchRow $benchRows {
        lassign $row level figures
        lappend lines [format "%8.2f %14.3f %16.3f %15.2f %14.2f" [dict get $figures level_dbm] \
            [lindex $benchRow 1] \
            [expr {[dict get $reference gain_db] - [dict get $figures gain_db]}] \
            [expr {1e3 * ([dict get $figures e2_v] - [dict get $reference e2_v])}] \
            [expr {1e3 * ([dict get $figures b1_v] - [dict get $reference b1_v])}]]
    }
    write_text [file join $out result.txt] [join $lines \n]\n
    join $lines \n
}

# The settled figures of every corner as one file, for the documents
proc ::settled::table {output settle corners} {
    variable runFolder
    variable resultNames
    variable header
    set commits {}
    set rows {}
    foreach corner $corners {
        set path [file join $runFolder ${corner}_${settle}ns result.txt]
        set figures [::pauro::spiceout::figures $path $resultNames]
        if {[dict get $figures settle_ns] != $settle} {
            error "$path: settled over [format %g [dict get $figures settle_ns]] ns, not $settle"
        }
        if {![regexp -line {^commit = ([0-9a-f]+)$} [read_text $path] -> hash]} {
            error "$path: no commit line"
        }
        lappend commits $hash
        set row [list $corner]
        foreach name [lrange $resultNames 0 0] {
            lappend row [format %g [dict get $figures $name]]
        }
        foreach name [lrange $resultNames 2 end] {
            lappend row [format %.3f [dict get $figures $name]]
        }
        lappend rows [join $row ,]
    }
    if {[llength [lsort -unique $commits]] != 1} {
        error "the corners were run on different commits: [lsort -unique $commits]"
    }
    set lines [list \
        "# generated by design/linearity/settled.tcl table from its runs" \
        "# commit: [lindex $commits 0]" \
        "# netlist: R/C-extracted, as signoff sim signoff/lna_feedback.toml linearity --samples 0 builds it" \
        "# command: tclsh design/linearity/settled.tcl run CORNER $settle" \
        "# settled: $settle ns" \
        $header {*}$rows]
    write_text $output [join $lines \n]\n
}

# One level alone, held longer than in the table's runs
proc ::settled::single {corner level settle sim} {
    variable runFolder
    variable levelNames
    if {![string is double -strict $level]} {
        error "LEVEL must be a number of dBm, not $level"
    }
    set out [file join $runFolder ${corner}_${level}dbm_${settle}ns]
    set parts [prepare $corner $settle $sim $out]
    set figures [run_level [file join $out level] [dict get $parts head] $level [periods $settle]]
    set lines [list "corner = $corner" "settle_ns = $settle"]
    foreach name $levelNames {
        lappend lines "$name = [dict get $figures $name]"
    }
    write_text [file join $out result.txt] [join $lines \n]\n
    join $lines \n
}

# How far gain, e2 and b1 moved over the last 50 and 100 periods of a corner's
# runs, the largest over its levels
proc ::settled::moved {corner settle} {
    variable runFolder
    variable levelNames
    set folder [file join $runFolder ${corner}_${settle}ns]
    set logs [lsort [glob -nocomplain -directory $folder -- level_*/run.log]]
    if {![llength $logs]} {
        error "$folder: no level runs"
    }
    lappend logs [file join $folder check run.log]
    set largest [dict create]
    foreach log $logs {
        set figures [::pauro::spiceout::figures $log $levelNames]
        foreach back {50 100} {
            foreach name {gain_db e2_v b1_v} {
                set change [expr {abs([dict get $figures $name] - [dict get $figures ${name}_back$back])}]
                set key ${name}_$back
                if {![dict exists $largest $key] || $change > [dict get $largest $key]} {
                    dict set largest $key $change
                }
            }
        }
    }
    format "%s: gain %.4f and %.4f dB, e2 %.3f and %.3f mV, b1 %.3f and %.3f mV over the last 50 and 100 periods" \
        $corner [dict get $largest gain_db_50] [dict get $largest gain_db_100] \
        [expr {1e3 * [dict get $largest e2_v_50]}] [expr {1e3 * [dict get $largest e2_v_100]}] \
        [expr {1e3 * [dict get $largest b1_v_50]}] [expr {1e3 * [dict get $largest b1_v_100]}]
}

proc ::settled::main {argv} {
    variable simFolder
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] < 2 || [llength $argv] > 4} {
                error "usage: settled.tcl run CORNER ?SETTLE_NS? ?SIM_FOLDER?"
            }
            lassign [lrange $argv 1 end] corner settle sim
            if {$settle eq ""} {
                set settle 200
            }
            if {$sim eq ""} {
                set sim $simFolder
            }
            puts [run $corner $settle $sim]
        }
        table {
            if {[llength $argv] < 4} {
                error "usage: settled.tcl table OUTPUT.csv SETTLE_NS CORNER..."
            }
            table [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
        }
        level {
            if {[llength $argv] < 4 || [llength $argv] > 5} {
                error "usage: settled.tcl level CORNER LEVEL_DBM SETTLE_NS ?SIM_FOLDER?"
            }
            lassign [lrange $argv 1 end] corner level settle sim
            if {$sim eq ""} {
                set sim $simFolder
            }
            puts [single $corner $level $settle $sim]
        }
        moved {
            if {[llength $argv] < 3} {
                error "usage: settled.tcl moved SETTLE_NS CORNER..."
            }
            foreach corner [lrange $argv 2 end] {
                puts [moved $corner [lindex $argv 1]]
            }
        }
        default {
            error "usage: settled.tcl run|level|table|moved ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::settled::main $argv} message]} {
        puts stderr "settled.tcl: $message"
        exit 1
    }
}
