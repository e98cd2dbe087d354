# Datasheet of lna_feedback from the values of a sign-off run
#
#   tclsh scripts/datasheet.tcl ?VALUES.csv REPORT.json OUTPUT.md ?COMMIT ?SETTLED.csv???
#
# The defaults are the files of the last `signoff run signoff/lna_feedback.toml`,
# doc/lna_feedback_datasheet.md, the checked-out commit and the settled
# compression table design/linearity/settled.csv. Give the commit that the run
# was made on when it differs. The output impedance, the stability below
# 0.1 GHz and the compression point are read from the sparam, stability and
# linearity logs beside VALUES.csv, because no row uses those figures and
# signoff leaves them out of values.csv. The supply current under the -10 dBm
# input comes from doc/cw_current.csv, which scripts/cw_current.tcl writes from
# runs of cw_input_full outside CI.

package require Tcl 8.6
package require csv
package require json

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specFiles {signoff/lna_feedback.limits.toml signoff/lna_feedback.toml}
    variable temperatures {-40 27 125}
    variable outputNames {s22_max_db zout_re_ohm zout_im_ohm}
    variable lowNames {mu_low_min mu_prime_low_min f_mu_low_mhz}
    variable cwTable doc/cw_current.csv
    variable cwHeader corner,temp,vdd,idd_quiet_ma,idd_cw_ma,idd_rise_pct,idd_drift_pct,seconds
    variable settledPath design/linearity/settled.csv
    variable settledHeader corner,temp,bench_p1db_dbm,settled_p1db_dbm,error_db,check_level_dbm,check_compression_db,refined_p1db_dbm

    # The bench's figure in this run may differ from the one beside the settled
    # figure by this much before the settled table counts as stale.
    variable settledDrift 0.05
}

lappend auto_path [file join $::datasheet::root lib]
package require pauro::spiceout
package require pauro::textfile
namespace eval ::datasheet {
    namespace import ::pauro::textfile::fail ::pauro::textfile::read_lines
}

# Name, about, unit, min, max, samples and stretch of every [[spec]] row, in order.
# Only these keys are read; a line of a row that is not key = value fails.
proc ::datasheet::spec_rows {path} {
    set rows {}
    set row {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[string match {\[*\]} $text]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            if {$text eq {[[spec]]}} {
                set row [dict create line $number]
            }
            continue
        }
        if {![dict size $row]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail $path $number "not a key = value line: $text"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set row $key $value
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} {
            fail $path [dict get $row line] "a spec row without a name or a figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                fail $path [dict get $row line] "$key is not a number"
            }
        }
    }
    return $rows
}

# The cell's extraction, "c" where the key is left out as signoff's default.
proc ::datasheet::parasitics {path} {
    set value c
    set inCell 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {[string match {\[*\]} $text]} {
            set inCell [expr {$text eq {[[cell]]}}]
            continue
        }
        if {!$inCell || ![regexp {^parasitics\s*=\s*(.*)$} $text -> quoted]} {
            continue
        }
        if {![regexp {^"([a-z]*)"$} $quoted -> value] || $value ni {c rc}} {
            fail $path $number "parasitics must be \"c\" or \"rc\", not $quoted"
        }
    }
    return $value
}

# Values by row: a list of {where value} in file order, and the unit.
proc ::datasheet::read_values {path} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail $path 1 "unexpected header: [lindex $lines 0]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            fail $path $number "expected 5 fields, got [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail $path $number "value '$value' of $row is not a number"
        }
        if {$netlist ne "layout"} {
            fail $path $number "$row was measured on the '$netlist' netlist, not the extracted layout"
        }
        dict lappend values $row [list $where $value]
        dict set units $row $unit
    }
    if {![dict size $values]} {
        fail $path "" "no values"
    }
    return [list $values $units]
}

# Least, greatest and their places, and the value at typical 27 C where there is one.
proc ::datasheet::summary {points} {
    set least [lindex $points 0]
    set greatest $least
    set typical ""
    foreach point $points {
        lassign $point where value
        if {$value < [lindex $least 1]} {
            set least $point
        }
        if {$value > [lindex $greatest 1]} {
            set greatest $point
        }
        if {$where eq "typical temp=27" || $where eq "typical"} {
            set typical $value
        }
    }
    return [dict create least $least greatest $greatest typical $typical count [llength $points]]
}

proc ::datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    return [format %.4g $value]
}

proc ::datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc ::datasheet::verdict {row summary} {
    set low [lindex [dict get $summary least] 1]
    set high [lindex [dict get $summary greatest] 1]
    set met 1
    if {[dict exists $row min] && $low < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $high > [dict get $row max]} {
        set met 0
    }
    if {$met} {
        return met
    }
    if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
        return "missed (stretch)"
    }
    return missed
}

# Corner names of the specification, in file order.
proc ::datasheet::corner_names {path} {
    set names {}
    set inCorner 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {[string match {\[*\]} $text]} {
            set inCorner [expr {$text eq {[[corner]]}}]
            continue
        }
        if {$inCorner && [regexp {^name\s*=\s*(.*)$} $text -> quoted]} {
            if {![regexp {^"([a-z_]+)"$} $quoted -> name]} {
                fail $path $number "a corner name must be quoted lower case, not $quoted"
            }
            lappend names $name
        }
    }
    if {![llength $names]} {
        fail $path "" "no corners"
    }
    return $names
}

# Figures of one bench at every corner and temperature, read from the logs that
# the sign-off run left in its folders BENCH/CORNER_temp_T. A missing log or
# figure fails.
proc ::datasheet::bench_points {specDir bench corners names} {
    variable temperatures
    set points {}
    foreach corner $corners {
        foreach temp $temperatures {
            set log [file join $specDir $bench ${corner}_temp_$temp run.log]
            lappend points [list $corner $temp [::pauro::spiceout::figures $log $names]]
        }
    }
    return $points
}

# Figures of a bench that runs at each corner's own temperature, from BENCH/CORNER
proc ::datasheet::corner_points {specDir bench corners names} {
    set points {}
    foreach corner $corners {
        set log [file join $specDir $bench $corner run.log]
        lappend points [list $corner [::pauro::spiceout::figures $log $names]]
    }
    return $points
}

# A table of comma-separated values below "#" comment lines, as
# design/linearity/settled.tcl and scripts/cw_current.tcl write them: the
# comment lines in order, whether the header line came, and the rows after it
# as {line fields}. Blank lines are skipped, and the first other line must be
# HEADER.
proc ::datasheet::commented_table {path header} {
    set comments {}
    set seen 0
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "#"} {
            lappend comments $text
            continue
        }
        if {!$seen} {
            if {$text ne $header} {
                fail $path $number "unexpected header: $text"
            }
            set seen 1
            continue
        }
        lappend rows [list $number [split $text ,]]
    }
    return [dict create comments $comments header $seen rows $rows]
}

# The settled compression points that design/linearity/settled.tcl wrote: the
# commit they were run on, a dict of fields by corner, one row a corner, and
# the time each level was held.
proc ::datasheet::settled_points {path corners} {
    variable settledHeader
    set table [commented_table $path $settledHeader]
    set commit ""
    foreach text [dict get $table comments] {
        regexp {^#\s*commit:\s*([0-9a-f]{7,40})$} $text -> commit
        regexp {^#\s*settled:\s*([0-9.]+) ns$} $text -> settle
    }
    set header [split $settledHeader ,]
    set rows [dict create]
    foreach line [dict get $table rows] {
        lassign $line number fields
        if {[llength $fields] != [llength $header]} {
            fail $path $number "expected [llength $header] fields, got [llength $fields]"
        }
        set corner [lindex $fields 0]
        if {$corner ni $corners} {
            fail $path $number "unknown corner '$corner'"
        }
        if {[dict exists $rows $corner]} {
            fail $path $number "a second row for $corner"
        }
        set row [dict create]
        foreach name [lrange $header 1 end] value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                fail $path $number "$name of $corner is not a number: '$value'"
            }
            dict set row $name $value
        }
        dict set rows $corner $row
    }
    if {$commit eq ""} {
        fail $path "" "no commit line"
    }
    if {![info exists settle] || ![string is double -strict $settle]} {
        fail $path "" "no settled: N ns line"
    }
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            fail $path "" "no row for $corner"
        }
    }
    return [list $commit $rows $settle]
}

# abs(S22) in dB of an impedance in a 50 ohm system
proc ::datasheet::s22_db {re im} {
    set gamma [expr {hypot($re - 50.0, $im) / hypot($re + 50.0, $im)}]
    if {$gamma == 0.0} {
        return -inf
    }
    return [expr {20.0 * log10($gamma)}]
}

proc ::datasheet::ohms {re im} {
    set sign [expr {$im < 0 ? "-" : "+"}]
    format "%.1f %s j%.1f" $re $sign [expr {abs($im)}]
}

proc ::datasheet::output_section {points} {
    set out {}
    set worst ""
    foreach point $points {
        lassign $point corner temp figures
        set band [dict get $figures s22_max_db]
        if {$worst eq "" || $band > [lindex $worst 2]} {
            set worst [list $corner $temp $band]
        }
    }
    lappend out "## Output impedance" ""
    lappend out "RFOUT is driven by the emitter follower through RSER and COUT. Zout is the impedance\
        into RFOUT at 2.44 GHz with RFIN in 50 ohm, S22 at 2.44 GHz follows from it, and the last\
        column is the greatest abs(S22) over 2.400 to 2.4835 GHz. The greatest is\
        [format %.2f [lindex $worst 2]] dB, at [lindex $worst 0], [lindex $worst 1] C. No row of\
        the specification judges S22." ""
    lappend out "| Corner | Temperature (C) | Zout (ohm) | S22 at 2.44 GHz (dB) | Greatest S22 over the band (dB) |"
    lappend out "|---|---|---|---|---|"
    foreach point $points {
        lassign $point corner temp figures
        set re [dict get $figures zout_re_ohm]
        set im [dict get $figures zout_im_ohm]
        set centre [s22_db $re $im]
        set band [dict get $figures s22_max_db]
        # 2.44 GHz lies in the band, so a greater S22 there means a wrong sign or index
        if {$centre > $band + 0.01} {
            error [format "sparam at %s, %s C: S22 at 2.44 GHz from Zout (%.3f dB) is above the\
                greatest over the band (%.3f dB)" $corner $temp $centre $band]
        }
        lappend out [format "| %s | %s | %s | %.2f | %.2f |" $corner $temp [ohms $re $im] $centre $band]
    }
    return [list $out [lindex $worst 2]]
}

# least value of a figure over the points, with its place
proc ::datasheet::least_point {points name} {
    set least ""
    foreach point $points {
        lassign $point corner temp figures
        set value [dict get $figures $name]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $corner $temp $figures]
        }
    }
    return $least
}

proc ::datasheet::low_stability_text {points} {
    lassign [least_point $points mu_low_min] mu muCorner muTemp muFigures
    lassign [least_point $points mu_prime_low_min] muPrime primeCorner primeTemp
    set below 0
    foreach point $points {
        set figures [lindex $point 2]
        if {[dict get $figures mu_low_min] < 1 || [dict get $figures mu_prime_low_min] < 1} {
            incr below
        }
    }
    set text "Below the specified range, the stability bench sweeps 1 to 100 MHz at 20 points a\
        decade. There the least mu is [format %.5f $mu] (at $muCorner, $muTemp C, near\
        [format %.3g [dict get $muFigures f_mu_low_mhz]] MHz) and the least mu' is\
        [format %.5f $muPrime] (at $primeCorner, $primeTemp C)."
    if {$below} {
        append text " mu or mu' falls below 1 at $below of the [llength $points] corner and temperature\
            points, so the block is not unconditionally stable there. No row judges this range."
    } else {
        append text " Both stay above 1 at every corner and temperature. No row judges this range."
    }
    return $text
}

# The PD thresholds of every threshold row, least and greatest, or nothing
# when the run has none.
proc ::datasheet::threshold_range {values} {
    set all {}
    dict for {name points} $values {
        if {[string match pd_threshold_* $name]} {
            foreach point $points {
                lappend all [lindex $point 1]
            }
        }
    }
    if {![llength $all]} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

proc ::datasheet::large_input_text {summary} {
    lassign [dict get $summary greatest] where value
    set verdict [expr {$value <= 1.4 ? "within" : "above"}]
    return "Largest input: with a 2.44 GHz CW input of -10 dBm, the largest a Bluetooth Low Energy\
        receiver must survive, the greatest collector-emitter voltage of any npn13G2 is [number $value] V\
        ($where), $verdict the 1.4 V limit (row vce_max_cw). Q1 cuts off on the input's negative peaks\
        and its collector rises to the core rail. The limit holds up to about -21 dBm at -40 C and\
        -15 dBm at typical, 27 C, from the level sweep on the R/C netlist of 08fb9b7 in\
        \`doc/cw_input.rst\`."
}

# cw_input_full's table: the runs that made it and one point a row, as
# {corner temp vdd quiet cw rise}
proc ::datasheet::cw_table {path} {
    variable cwHeader
    set table [commented_table $path $cwHeader]
    set runs {}
    foreach text [dict get $table comments] {
        if {[regexp {^#\s*run:\s*(\S.*)$} $text -> run]} {
            lappend runs $run
        }
    }
    set points {}
    foreach line [dict get $table rows] {
        lassign $line number fields
        if {[llength $fields] != 8} {
            fail $path $number "expected 8 fields, got [llength $fields]"
        }
        lassign $fields corner temp vdd quiet cw rise
        if {![regexp {^[a-z_]+$} $corner]} {
            fail $path $number "'$corner' is not a corner"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                fail $path $number "'$value' is not a number"
            }
        }
        lappend points [list $corner $temp $vdd $quiet $cw $rise]
    }
    if {![dict get $table header]} {
        fail $path "" "no header"
    }
    if {![llength $runs]} {
        fail $path "" "no run line"
    }
    if {![llength $points]} {
        fail $path "" "no values"
    }
    return [dict create runs $runs points $points]
}

# the point with the greatest value in a column of cw_table's points
proc ::datasheet::cw_greatest {points index} {
    set greatest [lindex $points 0]
    foreach point $points {
        if {[lindex $point $index] > [lindex $greatest $index]} {
            set greatest $point
        }
    }
    return $greatest
}

proc ::datasheet::cw_verdict {current limit} {
    expr {$current <= $limit ? "within" : "above"}
}

# The text leads with the block's own 1.5 V and gives each other supply's
# greatest current after it.
proc ::datasheet::cw_current_lines {table limit} {
    set nominal {}
    set others {}
    foreach point [dict get $table points] {
        if {[lindex $point 2] == 1.5} {
            lappend nominal $point
        } else {
            dict lappend others [lindex $point 2] $point
        }
    }
    if {![llength $nominal]} {
        error "the table of the current under the largest input has no point at VCC 1.5 V"
    }
    lassign [cw_greatest $nominal 4] corner temp vdd quiet cw
    lassign [cw_greatest $nominal 5] steepCorner steepTemp - - - rise
    set text "Supply current under the largest input: the row supply_current is the current from VCC with\
        the block enabled and no signal. A -10 dBm CW input at 2.44 GHz raises the current, because Q1's\
        base-emitter junction rectifies the input by more than the bias loop takes back, and the\
        follower's sink draws more at its higher average drain voltage. At 1.5 V the current reaches\
        [format %.3f $cw] mA at $corner, $temp C ([format %.3f $quiet] mA with no signal),\
        [cw_verdict $cw $limit] the $limit mA limit of that row, and it rises most, by\
        [format %.1f $rise] %, at $steepCorner, $steepTemp C."
    foreach supply [lsort -real [dict keys $others]] {
        lassign [cw_greatest [dict get $others $supply] 4] corner temp vdd quiet cw
        append text " At VCC $supply V it reaches [format %.3f $cw] mA at $corner, $temp C\
            ([format %.3f $quiet] mA with no signal), [cw_verdict $cw $limit] the limit."
    }
    append text " The current is averaged over 150 to 200 ns after the input starts, on the R/C netlist,\
        from \`doc/cw_current.csv\`, which names its runs: [join [dict get $table runs] {; }].\
        \`doc/cw_input.rst\` explains the rise."
    set out [list $text ""]
    lappend out "| Corner | Temperature (C) | VCC (V) | No signal (mA) | -10 dBm CW (mA) | Rise (%) |"
    lappend out "|---|---|---|---|---|---|"
    foreach point [dict get $table points] {
        lassign $point corner temp vdd quiet cw rise
        lappend out [format "| %s | %s | %s | %.3f | %.3f | %.1f |" $corner $temp $vdd $quiet $cw $rise]
    }
    return $out
}

# The bench's compression point of this run beside the settled one. The
# settled table must come from a netlist on which the bench read the same.
proc ::datasheet::compression_section {benchPoints settledCommit settledRows settle} {
    variable settledDrift
    set errors {}
    foreach point $benchPoints {
        lassign $point corner figures
        set here [dict get $figures p1db_dbm]
        set row [dict get $settledRows $corner]
        set there [dict get $row bench_p1db_dbm]
        if {abs($here - $there) > $settledDrift} {
            error [format "linearity at %s: p1db_dbm is %.3f dBm in this run and %.3f dBm on commit %s,\
                so the settled table is stale; rerun design/linearity/settled.tcl" \
                $corner $here $there $settledCommit]
        }
        lappend errors [expr {$there - [dict get $row refined_p1db_dbm]}]
    }
    set out {}
    lappend out "## Input 1 dB compression" ""
    lappend out "No row judges the input 1 dB compression point. The linearity bench steps its 2.44 GHz\
        tone every 5 periods (2.05 ns), before the DC shift that a large tone causes at e2 and b1 has\
        settled, so its p1db_dbm reads [format %.2f [tcl::mathfunc::min {*}$errors]] to\
        [format %.2f [tcl::mathfunc::max {*}$errors]] dB high. The settled figure comes from one\
        transient per level, each held for [format %g $settle] ns from the operating point and read over its last\
        10 periods, and from one more level at the 1 dB point (\`design/linearity/settled.tcl\`,\
        results in \`design/linearity/settled.csv\`). It was run on the R/C netlist of commit\
        $settledCommit, beside the bench on the same netlist, and the error is the bench's figure\
        there less the settled one." ""
    lappend out "| Corner | Temperature (C) | Bench, this run (dBm) | Bench, $settledCommit (dBm) | Settled, $settledCommit (dBm) | Error (dB) |"
    lappend out "|---|---|---|---|---|---|"
    foreach point $benchPoints error $errors {
        lassign $point corner figures
        set row [dict get $settledRows $corner]
        lappend out [format "| %s | %g | %.2f | %.2f | %.2f | %.2f |" $corner [dict get $row temp] \
            [dict get $figures p1db_dbm] [dict get $row bench_p1db_dbm] \
            [dict get $row refined_p1db_dbm] $error]
    }
    return $out
}

proc ::datasheet::render {rows values units version commit parasitics {outputPoints {}} {lowPoints {}}
        {cwCurrent {}} {compressionLines {}}} {
    set extraction [dict get {
        rc {with the resistance and capacitance of its wires (parasitics = "rc")}
        c {with the capacitance of its wires only (parasitics = "c")}
    } $parasitics]
    set out {}
    lappend out "# lna_feedback datasheet" ""
    lappend out "This file is generated by \`scripts/datasheet.tcl\` from the values of \`signoff run\
        signoff/lna_feedback.toml\` (signoff $version) on commit $commit. Every simulated figure comes\
        from the netlist extracted from the layout $extraction, at the five corners of the specification\
        and at -40, 27 and 125 C, or on 30 mismatch samples at the corner and temperature that the row\
        names (the typical corner at 27 C where it names none)." ""
    if {[llength $outputPoints] || [llength $lowPoints]} {
        if {[llength $compressionLines]} {
            lappend out "No row uses the output impedance, the stability below 0.1 GHz or the input 1 dB\
                compression point, and signoff leaves the open row vce_max_cw out of its values, so these\
                are read from the logs of the same run's sparam, stability, cw_input and linearity benches\
                (\`build/signoff/lna_feedback/spec/BENCH/CORNER_temp_T/run.log\` at each corner and\
                temperature, and \`linearity/CORNER/run.log\` at each corner's own temperature)." ""
        } else {
            lappend out "No row uses the output impedance or the stability below 0.1 GHz, and signoff leaves\
                the open row vce_max_cw out of its values, so these are read from the logs of the same\
                run's sparam, stability and cw_input benches at each corner and temperature\
                (\`build/signoff/lna_feedback/spec/BENCH/CORNER_temp_T/run.log\`)." ""
        }
    }
    lappend out "\`lna_feedback\` is a resistive shunt-feedback LNA for 2.4 GHz in IHP SG13G2, with no\
        inductors. Q1 (three npn13G2 with Nx=10) drives an emitter follower whose output feeds the input\
        back through RF and CF, and a bias loop holds Q1's collector current to a PTAT reference. The\
        block runs from 1.5 V, and PD (active high) turns it off to below 1 uA." ""
    set outputLines {}
    set output {RF output, AC-coupled}
    if {[llength $outputPoints]} {
        lassign [output_section $outputPoints] outputLines worstS22
        # 50 ohm only where S22 holds -10 dB over the band at every point
        if {$worstS22 <= -10.0} {
            set output {RF output, 50 ohm, AC-coupled}
        } else {
            set output {RF output, AC-coupled, low impedance (see Output impedance)}
        }
    }
    set pd {power-down, active high, 0 V or VCC}
    set thresholds [threshold_range $values]
    if {[llength $thresholds]} {
        set pd [format {power-down, active high, CMOS levels, switching at %s to %s of VCC} \
            [number [lindex $thresholds 0]] [number [lindex $thresholds 1]]]
    }
    lappend out "## Pins" ""
    lappend out "| Pin | Function |" "|---|---|"
    foreach {pin function} [list \
        RFIN {RF input, 50 ohm, AC-coupled} \
        RFOUT $output \
        PD $pd \
        VCC {supply, 1.5 V} \
        GND {ground and substrate}] {
        lappend out "| $pin | $function |"
    }
    lappend out "" "## Characteristics" ""
    lappend out "Typical is the typical corner at 27 C. Least and greatest are taken over every corner and\
        temperature, or over the samples of a mismatch row." ""
    lappend out "| Row | Parameter | Least | Typical | Greatest | Unit | Limit | Result |"
    lappend out "|---|---|---|---|---|---|---|---|"
    set missing {}
    foreach row $rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        if {![dict exists $values $name]} {
            lappend missing $name
            lappend out "| $name | $about | | | | | [limit_text $row] | not measured |"
            continue
        }
        set summary [summary [dict get $values $name]]
        lassign [dict get $summary least] leastWhere leastValue
        lassign [dict get $summary greatest] greatestWhere greatestValue
        set unit [dict get $units $name]
        lappend out [format "| %s | %s | %s (%s) | %s | %s (%s) | %s | %s | %s |" $name $about \
            [number $leastValue] $leastWhere [number [dict get $summary typical]] \
            [number $greatestValue] $greatestWhere $unit [limit_text $row] [verdict $row $summary]]
    }
    if {[llength $missing]} {
        lappend out "" "Rows without a value in this run: [join $missing {, }]. Their reasons are in\
            \`signoff/pending\`."
    }
    if {[dict exists $values vce_max_cw]} {
        lappend out "" [large_input_text [summary [dict get $values vce_max_cw]]]
    }
    if {[llength $cwCurrent]} {
        set limit ""
        foreach row $rows {
            if {[dict get $row name] eq "supply_current" && [dict exists $row max]} {
                set limit [dict get $row max]
            }
        }
        if {$limit eq ""} {
            error "no supply_current row with a max, for the current under the largest input"
        }
        lappend out "" {*}[cw_current_lines $cwCurrent $limit]
    }
    if {[llength $lowPoints]} {
        lappend out "" [low_stability_text $lowPoints]
    }
    if {[llength $compressionLines]} {
        lappend out "" {*}$compressionLines
    }
    if {[llength $outputLines]} {
        lappend out "" {*}$outputLines
    }
    return [join $out \n]\n
}

proc ::datasheet::main {argv} {
    variable root
    variable temperatures
    variable specFiles
    variable outputNames
    variable lowNames
    variable cwTable
    switch -- [llength $argv] {
        0 {
            set valuesPath [file join $root build signoff lna_feedback spec values.csv]
            set reportPath [file join $root build signoff lna_feedback report.json]
            set outputPath [file join $root doc lna_feedback_datasheet.md]
        }
        3 - 4 - 5 {
            lassign $argv valuesPath reportPath outputPath commit settledFile
        }
        default {
            error "usage: datasheet.tcl ?VALUES.csv REPORT.json OUTPUT.md ?COMMIT ?SETTLED.csv???"
        }
    }
    if {![info exists settledFile] || $settledFile eq ""} {
        set settledFile [file join $root $::datasheet::settledPath]
    }

    set rows {}
    foreach path $specFiles {
        lappend rows {*}[spec_rows [file join $root $path]]
    }
    lassign [read_values $valuesPath] values units

    set report [::json::json2dict [join [read_lines $reportPath] \n]]
    foreach key {version} {
        if {![dict exists $report $key]} {
            fail $reportPath "" "no $key"
        }
    }
    if {![info exists commit] || $commit eq ""} {
        set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    }

    set parasitics [parasitics [file join $root [lindex $specFiles end]]]
    set corners [corner_names [file join $root [lindex $specFiles 0]]]
    set specDir [file dirname $valuesPath]
    # signoff leaves an open row out of its values, so the large-input row is
    # read from the same run's cw_input logs when it is missing and they exist
    if {![dict exists $values vce_max_cw] && [file isdirectory [file join $specDir cw_input]]} {
        set cwPoints {}
        foreach corner $corners {
            foreach temp $temperatures {
                set log [file join $specDir cw_input ${corner}_temp_$temp run.log]
                if {[catch {::pauro::spiceout::figures $log {vce_max}} figures]} {
                    lappend cwFailed "$corner, $temp C"
                    continue
                }
                lappend cwPoints [list "$corner temp=$temp" [dict get $figures vce_max]]
            }
        }
        if {![llength $cwPoints]} {
            fail $specDir "" "no cw_input run gave vce_max"
        }
        dict set values vce_max_cw $cwPoints
        dict set units vce_max_cw V
    }
    set outputPoints [bench_points $specDir sparam $corners $outputNames]
    set lowPoints [bench_points $specDir stability $corners $lowNames]
    set cwCurrent [cw_table [file join $root $cwTable]]
    lassign [settled_points $settledFile $corners] settledCommit settledRows settle
    set compressionLines [compression_section \
        [corner_points $specDir linearity $corners p1db_dbm] $settledCommit $settledRows $settle]
    set text [render $rows $values $units [dict get $report version] $commit $parasitics \
        $outputPoints $lowPoints $cwCurrent $compressionLines]
    if {[info exists cwFailed]} {
        append text "\nThe cw_input runs at [join $cwFailed {; }] gave no value (see their run.log), so\
            vce_max_cw is taken over the other runs.\n"
    }
    set temporary $outputPath.tmp
    set channel [open $temporary w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file rename -force $temporary $outputPath
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr "datasheet.tcl: $message"
        exit 1
    }
}
