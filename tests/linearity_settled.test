# design/linearity/settled.tcl: compression point, settling check, bench deck and table

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases linearity_settled]
source [file join $root design linearity settled.tcl]

set folder [file join [temporaryDirectory] linearity_settled]
file delete -force $folder
file mkdir $folder

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# {level gain} pairs with the given drops below 14 dB at the bench's levels
proc points {drops} {
    set points {{-50.0 14.0}}
    foreach level {-36.0 -33.0 -30.0 -27.0 -24.0} drop $drops {
        lappend points [list $level [expr {14.0 - $drop}]]
    }
    return $points
}

# the bench's interpolation by hand, linear in mW between two levels
proc hand_p1db {lowLevel lowDrop level drop} {
    set ratio [expr {10 ** (-$drop / 20.0)}]
    set lowRatio [expr {10 ** (-$lowDrop / 20.0)}]
    set limit [expr {10 ** (-1 / 20.0)}]
    set fraction [expr {($lowRatio - $limit) / ($lowRatio - $ratio)}]
    set low [expr {10 ** ($lowLevel / 10.0)}]
    set high [expr {10 ** ($level / 10.0)}]
    expr {10 * log10($low + $fraction * ($high - $low))}
}

# compression point

test settled-1.1 {the 1 dB point between the two levels around it} -body {
    set figure [::settled::p1db [points {0.3 0.7 1.6 3.2 5.2}]]
    list [format %.4f $figure] [format %.4f [hand_p1db -33.0 0.7 -30.0 1.6]]
} -result {-31.7183 -31.7183}

test settled-1.2 {a drop just short of 1 dB is passed over, one just past it is taken} -body {
    list [format %.4f [::settled::p1db [points {0.999 1.001 2.0 3.0 4.0}]]] \
        [format %.4f [hand_p1db -36.0 0.999 -33.0 1.001]] \
        [format %.2f [::settled::p1db [points {1.001 1.5 2.0 3.0 4.0}]]]
} -result {-34.2459 -34.2459 -36.00}

test settled-1.3 {the first level past 1 dB is taken where a later one recovers} -body {
    format %.4f [::settled::p1db [points {0.5 1.5 0.8 3.0 4.0}]]
} -result [format %.4f [hand_p1db -36.0 0.5 -33.0 1.5]]

test settled-1.4 {no level 1 dB down fails} -body {
    ::settled::p1db [points {0.1 0.2 0.3 0.5 0.999}]
} -returnCodes error -result {no 1 dB compression up to -24.0 dBm}

test settled-1.5 {a reference level alone fails} -body {
    ::settled::p1db {{-50.0 14.0}}
} -returnCodes error -result {need a reference level and at least one more}

test settled-1.6 {an extra level just past 1 dB narrows the interval from above} -body {
    set figure [::settled::refined [points {0.3 0.7 1.6 3.2 5.2}] {-31.5 13.0}]
    list [format %.4f $figure] [format %.4f [hand_p1db -33.0 0.7 -31.5 1.0]]
} -result {-31.5000 -31.5000}

test settled-1.7 {an extra level short of 1 dB narrows it from below} -body {
    set figure [::settled::refined [points {0.3 0.7 1.6 3.2 5.2}] {-31.6 13.1}]
    list [format %.4f $figure] [expr {$figure > -31.6 && $figure < -30.0}] \
        [expr {[format %.6f $figure] eq [format %.6f [hand_p1db -31.6 0.9 -30.0 1.6]]}]
} -result {-31.3230 1 1}

test settled-1.8 {an extra level at the reference level fails} -body {
    ::settled::refined [points {0.3 0.7 1.6 3.2 5.2}] {-50.0 14.0}
} -returnCodes error -result {the extra level -50.0 dBm is not above the reference level}

# settling check

proc moved {gain e2 b1} {
    ::settled::unsettled [dict create gain_db [expr {14.0 + $gain}] gain_db_back50 14.0 \
        e2_v [expr {0.3 + $e2}] e2_v_back50 0.3 b1_v [expr {0.78 + $b1}] b1_v_back50 0.78]
}

test settled-2.1 {changes just inside the limits are settled} -body {
    list [moved 0.0029 0.00019 -0.00019] [moved -0.0029 -0.00019 0.00019]
} -result {{} {}}

test settled-2.2 {a gain change just past 0.003 dB is reported, in either direction} -body {
    list [moved 0.0031 0.0 0.0] [moved -0.0031 0.0 0.0]
} -result {{gain by 0.0031 dB} {gain by -0.0031 dB}}

test settled-2.3 {a shift of e2 or b1 just past 0.2 mV is reported} -body {
    list [moved 0.0 0.00021 0.0] [moved 0.0 0.0 -0.00021] [moved 0.01 -0.001 0.001]
} -result {{e2 by 0.210 mV} {b1 by -0.210 mV} {gain by 0.0100 dB, e2 by -1.000 mV, b1 by 1.000 mV}}

# bench deck and log

# The deck that signoff runs is its corner lines, the netlisted bench without
# its title, and the cells in cells.spice.
proc signoff_deck {path} {
    set bench [file join $::root build benches linearity.spice]
    if {![file isfile $bench]} {
        error "$bench: no such file (run make netlist first)"
    }
    set lines [lrange [split [read_file $bench] \n] 1 end]
    write_file $path [join [list "* run at tt, 1.5 V, 27 C" ".temp 27" ".param vdd=1.5" \
        ".include cells.spice" {*}$lines] \n]
    return $path
}

test settled-3.1 {the netlisted bench gives its levels, temperature and head} -body {
    set parts [::settled::bench_parts [signoff_deck [file join $::folder run.sp]]]
    list [dict get $parts levels] [dict get $parts temp] \
        [string match "define amplitude(*" [lindex [split [dict get $parts head] \n] end]]
} -result {{-50.0 -36 -33 -30 -27 -24} 27 1}

test settled-3.2 {a deck without the amplitude function fails} -body {
    set path [signoff_deck [file join $::folder run.sp]]
    write_file $path [string map {"define amplitude" "define magnitude"} [read_file $path]]
    ::settled::bench_parts $path
} -returnCodes error -match glob -result {*run.sp: no amplitude function to stop at}

test settled-3.3 {a level that is no number fails with its line} -body {
    set path [signoff_deck [file join $::folder run.sp]]
    write_file $path [string map {"lstep=3 " "lstep=three "} [read_file $path]]
    ::settled::bench_parts $path
} -returnCodes error -match glob -result {*run.sp:*: a level that is not a number: .param lfirst=*}

test settled-3.4 {a deck without its temperature fails} -body {
    set path [signoff_deck [file join $::folder run.sp]]
    write_file $path [string map {".temp 27\n" ""} [read_file $path]]
    ::settled::bench_parts $path
} -returnCodes error -match glob -result {*run.sp: no .temp line}

test settled-3.5 {the bench's compression table is read from its log} -body {
    lmap row [::settled::bench_compression [file join $cases bench_run.txt]] {lindex $row 1}
} -result {0.000e+00 3.000e-01 7.000e-01 1.600e+00 3.200e+00 5.200e+00}

test settled-3.6 {a garbled row of the table fails with its line} -body {
    ::settled::bench_compression [file join $cases bench_garbled.txt]
} -returnCodes error -match glob -result {*bench_garbled.txt:4: not a level and a compression:*}

test settled-3.7 {a log without the table fails} -body {
    ::settled::bench_compression [file join $cases bench_no_table.txt]
} -returnCodes error -match glob -result {*bench_no_table.txt: no table of level_dbm and compression_db}

test settled-3.8 {a run too short for its earliest window fails} -body {
    ::settled::level_deck "" -30 109
} -returnCodes error -result {a run of 109 periods has no window 100 periods before its end}

# one level on a stand-in

# The stand-in's gain is a1 / 2 from source EMF to RFOUT, and e2 and b1 follow
# the input power through tau.
proc standin_level {name tau} {
    set parts [::settled::bench_parts [signoff_deck [file join $::folder run.sp]]]
    set kept {}
    set nodeset 0
    foreach line [split [dict get $parts head] \n] {
        if {[string match .nodeset* $line] || ($nodeset && [string match +* $line])} {
            set nodeset 1
            continue
        }
        set nodeset 0
        lappend kept $line
    }
    set head [string map [list ".include cells.spice" \
        ".include [file join $::cases standin.spice]\n.param a1=10 a3=0 tau=$tau"] [join $kept \n]]
    set run [file join $::folder $name]
    file mkdir $run
    write_file [file join $run .spiceinit] "set num_threads=1\n"
    ::settled::run_level [file join $run level] $head -30 110
}

test settled-4.1 {a stand-in that settles in 5 ns reads its gain and level} -body {
    set figures [standin_level fast 5e-9]
    list [format %.4f [dict get $figures gain_db]] [format %.4f [expr {20 * log10(5.0)}]] \
        [expr {abs([dict get $figures level_dbm] + 30.0) < 0.03}]
} -result {13.9794 13.9794 1}

test settled-4.2 {a stand-in that settles in 40 ns fails the check with e2 and b1} -body {
    standin_level slow 40e-9
} -returnCodes error -match glob -result {*level/run.log: not settled at -30 dBm: e2 by * mV, b1 by -* mV}

# whole corner on a stand-in

# A sign-off folder as signoff sim leaves it, with the netlisted bench less its
# starting values, a cubic stand-in for the cells and a made-up bench log
proc sim_folder {name params {threads 1} {benchLog bench_run.txt}} {
    set sim [file join $::folder $name]
    set bench [file join $sim spec linearity typical]
    file mkdir $bench [file join $sim spice]
    set kept {}
    set nodeset 0
    foreach line [split [read_file [signoff_deck [file join $bench run.sp]]] \n] {
        if {[string match .nodeset* $line] || ($nodeset && [string match +* $line])} {
            set nodeset 1
            continue
        }
        set nodeset 0
        lappend kept $line
    }
    write_file [file join $bench run.sp] [join $kept \n]
    set cells [read_file [file join $::cases standin.spice]]
    dict for {key value} $params {
        append cells ".param $key=$value\n"
    }
    write_file [file join $bench cells.spice] $cells
    file copy [file join $::cases $benchLog] [file join $bench run.log]
    write_file [file join $sim spice .spiceinit] [expr {$threads ? "set num_threads=1\n" : "\n"}]
    return $sim
}

# The gain of a1 x + a3 x^3 falls by 1 dB against its value at -50 dBm where
# (1 - c P) / (1 - c P0) = 10^(-1/20), with c = 0.075 |a3| / a1 per mW of
# available power. Interpolation in power is exact for it, and the levels
# read 0.0216 dB low after linearize.
proc cubic_p1db {a1 a3} {
    set c [expr {0.075 * abs($a3) / $a1}]
    set limit [expr {10 ** (-1 / 20.0)}]
    set reference [expr {10 ** (-5.0)}]
    expr {10 * log10((1 - $limit * (1 - $c * $reference)) / $c) - 0.0216}
}

test settled-7.1 {a cubic stand-in reads its 1 dB point, and the check level lies on it} -body {
    set ::settled::runFolder [file join $::folder runs]
    set sim [sim_folder cubic {a1 10 a3 -21000 tau 5e-9}]
    ::settled::run typical 50 $sim
    set figures [::pauro::spiceout::figures [file join $::settled::runFolder typical_50ns result.txt] \
        {settled_p1db_dbm bench_p1db_dbm error_db check_compression_db refined_p1db_dbm}]
    set hand [cubic_p1db 10 -21000]
    list [expr {abs([dict get $figures settled_p1db_dbm] - $hand) < 0.01}] \
        [expr {abs([dict get $figures refined_p1db_dbm] - $hand) < 0.01}] \
        [format %.2f [dict get $figures check_compression_db]] \
        [format %.4f [dict get $figures bench_p1db_dbm]] \
        [format %.4f [expr {[dict get $figures bench_p1db_dbm] - [dict get $figures settled_p1db_dbm]}]] \
        [format %.4f [dict get $figures error_db]]
} -cleanup {
    set ::settled::runFolder [file join $root build linearity_settled]
} -match glob -result {1 1 1.00 -31.6000 * *}

test settled-7.2 {a run folder without one thread a run fails} -body {
    ::settled::run typical 50 [sim_folder threads {a1 10 a3 -21000 tau 5e-9} 0]
} -returnCodes error -match glob -result {*threads/spice/.spiceinit: no set num_threads=1}

test settled-7.3 {a settling time that is no number fails} -body {
    ::settled::run typical fifty [sim_folder fifty {a1 10 a3 -21000 tau 5e-9}]
} -returnCodes error -result {SETTLE_NS must be a positive number, not fifty}

test settled-7.5 {a bench log with a level fewer than the deck fails before any run} -body {
    set ::settled::runFolder [file join $::folder short_runs]
    ::settled::run typical 50 [sim_folder short {a1 10 a3 -21000 tau 5e-9} 1 bench_short.txt]
} -cleanup {
    set ::settled::runFolder [file join $root build linearity_settled]
} -returnCodes error -match glob -result {*bench_run.log: 5 levels in the bench's table, not 6}

test settled-7.4 {a single level at a level that is no number fails} -body {
    ::settled::single typical -30dBm 50 [sim_folder level {a1 10 a3 0 tau 5e-9}]
} -returnCodes error -result {LEVEL must be a number of dBm, not -30dBm}

# table of the corners

proc table_of {name corners {settle 100}} {
    set ::settled::runFolder [file join $::cases $name]
    set output [file join $::folder table.csv]
    file delete $output
    ::settled::table $output $settle $corners
    read_file $output
}

test settled-5.1 {the table names the commit and holds a row a corner} -body {
    lrange [split [table_of good {typical slow}] \n] 1 end
} -result [list "# commit: 0123abc" \
    "# netlist: R/C-extracted, as signoff sim signoff/lna_feedback.toml linearity --samples 0 builds it" \
    "# command: tclsh design/linearity/settled.tcl run CORNER 100" "# settled: 100 ns" \
    $::settled::header \
    typical,27,-31.600,-31.900,0.300,-31.920,1.010,-31.950 \
    slow,125,-30.600,-30.800,0.200,-30.820,0.980,-30.790 {}]

test settled-5.2 {corners run on different commits fail} -body {
    table_of mixed {typical slow}
} -returnCodes error -result {the corners were run on different commits: 0123abc 4567def}

test settled-5.3 {a result without a figure fails} -body {
    table_of missing {typical}
} -returnCodes error -match glob -result {*result.txt:*: no line gives check_compression_db}

test settled-5.4 {a figure that is no number fails} -body {
    table_of garbled {typical}
} -returnCodes error -match glob -result {*result.txt:9: check_compression_db is not a number: "one"}

test settled-5.5 {a result of another settling time fails} -body {
    table_of other_settle {typical}
} -returnCodes error -match glob -result {*other_settle/typical_100ns/result.txt: settled over 50 ns, not 100}

test settled-5.6 {a missing corner fails} -body {
    table_of good {typical fast}
} -returnCodes error -match glob -result {*good/fast_100ns/result.txt: no such file}

# what still moved

proc moved_of {name} {
    set ::settled::runFolder [file join $::cases $name]
    ::settled::moved typical 100
}

# The largest changes lie in the first, the second and the last run.
test settled-6.1 {the largest change of each over the levels and the check} -body {
    moved_of moved
} -result {typical: gain 0.0020 and 0.0110 dB, e2 0.200 and 1.000 mV, b1 0.300 and 0.000 mV over the last 50 and 100 periods}

test settled-6.2 {a corner without the check run fails} -body {
    moved_of moved_no_check
} -returnCodes error -match glob -result {*moved_no_check/typical_100ns/check/run.log: no such file}

test settled-6.3 {a garbled figure fails} -body {
    moved_of moved_garbled
} -returnCodes error -match glob -result {*check/run.log:2: gain_db is not a number: "14.0 dB"}

test settled-6.4 {a corner without runs fails} -body {
    moved_of nosuch
} -returnCodes error -match glob -result {*nosuch/typical_100ns: no level runs}

set ::settled::runFolder [file join $root build linearity_settled]
file delete -force $folder
cleanupTests
