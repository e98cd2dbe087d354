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
    exec tclsh [file join $root scripts datasheet.tcl] [file join $cases run values.csv] \
        [file join $cases run report.json] $output 0123abc [file join $cases settled.csv]
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list [string match "*(signoff 1.6c) on commit 0123abc*" $text] \
        [string match "*the layout with the resistance and capacitance of its wires*" $text] \
        [string match "*| 14 (typical temp=-40) | 14.5 | 15 (slow temp=125) | dB | at least 12 | met |" \
            [line_of $text s21_center]] \
        [string match "*| not measured |" [line_of $text vce_max]] \
        [string match "*\nSupply current under the largest input: *" $text]
} -result {1 1 1 1 1}

test datasheet-3.3 {the compression table comes from the run's linearity logs and the settled table} -body {
    set output [file join [temporaryDirectory] datasheet.md]
    exec tclsh [file join $root scripts datasheet.tcl] [file join $cases run values.csv] \
        [file join $cases run report.json] $output 0123abc [file join $cases settled.csv]
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list [string match "*## Input 1 dB compression*reads 0.28 to 0.35 dB high*held for 100 ns*" $text] \
        [string match "*| typical | 27 | -31.58 | -31.58 | -31.90 | 0.32 |*" $text] \
        [string match "*| fast_devices_slow_passives | -40 | -33.40 | -33.40 | -33.70 | 0.30 |*" $text]
} -result {1 1 1}

test datasheet-3.2 {the output table and the low-frequency mu come from the run's logs} -body {
    set output [file join [temporaryDirectory] datasheet.md]
    exec tclsh [file join $root scripts datasheet.tcl] [file join $cases run values.csv] \
        [file join $cases run report.json] $output 0123abc [file join $cases settled.csv]
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    list [string match "*| RFOUT | RF output, AC-coupled, low impedance (see Output impedance) |*" $text] \
        [string match "*| fast | -40 | 26.9 - j7.7 | -10.03 | -9.96 |*" $text] \
        [string match "*The greatest is -9.96 dB, at fast, -40 C.*" $text] \
        [string match "*least mu is 0.99979 (at slow, -40 C, near 35.5 MHz)*" $text] \
        [string match "*least mu' is 0.99621 (at slow_devices_fast_passives, -40 C)*" $text] \
        [string match "*falls below 1 at 2 of the 15 corner and temperature points*" $text]
} -result {1 1 1 1 1 1}

# output impedance and stability below 0.1 GHz

proc output_point {corner temp band re im} {
    list $corner $temp [dict create s22_max_db $band zout_re_ohm $re zout_im_ohm $im]
}

proc low_point {corner temp mu muPrime mhz} {
    list $corner $temp [dict create mu_low_min $mu mu_prime_low_min $muPrime f_mu_low_mhz $mhz]
}

proc rfout_line {points} {
    set text [::datasheet::render {} {} {} 1.6c 0123abc rc $points]
    foreach line [split $text \n] {
        if {[string match "| RFOUT |*" $line]} {
            return $line
        }
    }
    error "no RFOUT line"
}

# 25 ohm reflects 1/3, and 26.9 - j7.7 ohm reflects 24.35 / 77.28 = 0.3151
test datasheet-5.1 {S22 from the output impedance by hand} -body {
    lmap {re im} {25.0 0.0 26.9 -7.7 26.9 7.7} {format %.3f [::datasheet::s22_db $re $im]}
} -result {-9.542 -10.032 -10.032}

test datasheet-5.2 {a matched output has no finite S22} -body {
    ::datasheet::s22_db 50.0 0.0
} -result -inf

test datasheet-5.3 {the greatest S22 over the band is taken in either order} -body {
    set first [output_point fast -40 -9.5 27.0 -7.0]
    set second [output_point slow 125 -20.0 44.0 -4.0]
    lmap points [list [list $first $second] [list $second $first]] {
        lindex [::datasheet::output_section $points] 1
    }
} -result {-9.5 -9.5}

test datasheet-5.4 {RFOUT is 50 ohm only where S22 holds -10 dB at every point} -body {
    list [rfout_line [list [output_point fast -40 -10.0 27.0 -7.0] [output_point slow 125 -20.0 44.0 -4.0]]] \
        [rfout_line [list [output_point fast -40 -9.99 27.0 -7.0] [output_point slow 125 -20.0 44.0 -4.0]]]
} -result {{| RFOUT | RF output, 50 ohm, AC-coupled |} {| RFOUT | RF output, AC-coupled, low impedance (see Output impedance) |}}

test datasheet-5.5 {the least mu and mu' are taken in either order, each with its own place} -body {
    set first [low_point slow -40 0.9998 1.0002 35.5]
    set second [low_point typical 27 1.0001 0.9990 1.0]
    lmap points [list [list $first $second] [list $second $first]] {
        lindex [regexp -inline {least mu is .*?\)} [::datasheet::low_stability_text $points]] 0
    }
} -result {{least mu is 0.99980 (at slow, -40 C, near 35.5 MHz)} {least mu is 0.99980 (at slow, -40 C, near 35.5 MHz)}}

test datasheet-5.6 {mu' just below 1 counts, mu of exactly 1 does not} -body {
    list [string match "*falls below 1 at 1 of the 2 *" [::datasheet::low_stability_text \
            [list [low_point slow -40 1.0 1.0 1.0] [low_point typical 27 1.0001 0.99999 1.0]]]] \
        [string match "*Both stay above 1 *" [::datasheet::low_stability_text \
            [list [low_point slow -40 1.0 1.0 1.0] [low_point typical 27 1.0001 1.00001 1.0]]]]
} -result {1 1}

# 26.9 - j7.7 ohm gives -10.032 dB at 2.44 GHz
test datasheet-5.11 {S22 at 2.44 GHz just above the band's greatest fails} -body {
    ::datasheet::output_section [list [output_point fast -40 -10.045 26.9 -7.7]]
} -returnCodes error -match glob -result {sparam at fast, -40 C: S22 at 2.44 GHz from Zout (-10.032 dB) is above*}

test datasheet-5.12 {S22 at 2.44 GHz just below the band's greatest passes} -body {
    lindex [::datasheet::output_section [list [output_point fast -40 -10.02 26.9 -7.7]]] 1
} -result -10.02

test datasheet-5.7 {a missing bench log fails with its path} -body {
    ::datasheet::bench_points [file join $cases run] noise {typical} {nf_max_db}
} -returnCodes error -match glob -result {*run/noise/typical_temp_-40/run.log: no such file}

test datasheet-5.8 {a log without a figure fails} -body {
    ::datasheet::bench_points [file join $cases run] sparam {typical} {s22_max_db s11_max_db}
} -returnCodes error -match glob -result {*typical_temp_-40/run.log:*: no line gives s11_max_db}

test datasheet-5.9 {a figure that is no number fails} -body {
    ::datasheet::bench_points [file join $cases garbled_log] sparam {typical} {s22_max_db zout_re_ohm zout_im_ohm}
} -returnCodes error -match glob -result {*run.log:3: zout_im_ohm is not a number: "j5.0"}

test datasheet-5.10 {the corners are read from the limits file in order} -body {
    ::datasheet::corner_names [file join $root signoff lna_feedback.limits.toml]
} -result {typical slow fast slow_devices_fast_passives fast_devices_slow_passives}

# bad input

# PD thresholds and the largest input

test datasheet-6.1 {the PD range spans every threshold row, in either order} -body {
    set values [dict create \
        pd_threshold_rise {{{slow temp=125} 0.505} {{fast temp=-40} 0.461}} \
        pd_threshold_fall_low_supply {{{fast temp=-40} 0.456} {{slow temp=125} 0.503}} \
        supply_current {{{fast temp=125} 4.6}}]
    ::datasheet::threshold_range $values
} -result {0.456 0.505}

test datasheet-6.2 {a run without threshold rows gives no PD range} -body {
    ::datasheet::threshold_range [dict create supply_current {{{fast temp=125} 4.6}}]
} -result {}

test datasheet-6.3 {a VCE just past 1.4 V under the CW input is above the limit} -body {
    set text [::datasheet::large_input_text [::datasheet::summary {{{slow temp=125} 1.43} {{fast temp=-40} 1.4001}}]]
    list [string match "*is 1.43 V (slow temp=125), above the 1.4 V limit*" $text]
} -result 1

test datasheet-6.4 {a VCE just inside 1.4 V is within the limit, in the other order} -body {
    set text [::datasheet::large_input_text [::datasheet::summary {{{fast temp=-40} 1.3999} {{slow temp=125} 1.2}}]]
    list [string match "*is 1.4 V (fast temp=-40), within the 1.4 V limit*" $text]
} -result 1

# supply current under the largest input

proc cw_text {name} {
    join [::datasheet::cw_current_lines [::datasheet::cw_table [file join $::cases $name]] 5] \n
}

test datasheet-7.1 {a current just past 5 mA under the input is above the limit} -body {
    set text [cw_text cw_past.csv]
    list [string match "*At 1.5 V the current reaches 5.000 mA at fast, 125 C (4.660 mA with no signal),\
            above the 5 mA limit of that row, and it rises most, by 20.8 %, at slow, -40 C.*" $text] \
        [string match "*At VCC 1.575 V it reaches 5.200 mA at fast, 125 C (4.770 mA with no signal), above*" $text] \
        [string match "*runs: signoff sim for the test, R/C netlist of 0123abc.*" $text] \
        [string match "*| fast | 125 | 1.575 | 4.770 | 5.200 | 9.0 |*" $text]
} -result {1 1 1 1}

test datasheet-7.2 {a current of exactly 5 mA is within the limit} -body {
    string match "*At 1.5 V the current reaches 5.000 mA at fast, 125 C (4.660 mA with no signal), within the 5 mA*" \
        [cw_text cw_within.csv]
} -result 1

test datasheet-7.3 {the greatest current and rise are taken in either order} -body {
    set points [dict get [::datasheet::cw_table [file join $cases cw_past.csv]] points]
    set reversed [lreverse $points]
    list [lindex [::datasheet::cw_greatest $points 4] 2] [lindex [::datasheet::cw_greatest $reversed 4] 2] \
        [lindex [::datasheet::cw_greatest $points 5] 0] [lindex [::datasheet::cw_greatest $reversed 5] 0]
} -result {1.575 1.575 slow slow}

test datasheet-7.11 {a table without a point at 1.5 V fails} -body {
    cw_text cw_no_nominal.csv
} -returnCodes error -result {the table of the current under the largest input has no point at VCC 1.5 V}

test datasheet-7.4 {a missing table fails} -body {
    ::datasheet::cw_table [file join $cases none.csv]
} -returnCodes error -match glob -result {*none.csv: no such file}

test datasheet-7.5 {a row with a field missing fails with its line} -body {
    ::datasheet::cw_table [file join $cases cw_garbled.csv]
} -returnCodes error -match glob -result {*cw_garbled.csv:3: expected 8 fields, got 7}

test datasheet-7.6 {a value that is no number fails} -body {
    ::datasheet::cw_table [file join $cases cw_not_number.csv]
} -returnCodes error -match glob -result {*cw_not_number.csv:3: 'five' is not a number}

test datasheet-7.7 {an unknown header fails} -body {
    ::datasheet::cw_table [file join $cases cw_bad_header.csv]
} -returnCodes error -match glob -result {*cw_bad_header.csv:2: unexpected header: corner,temp,vdd,idd_ma}

test datasheet-7.8 {a table that names no run fails} -body {
    ::datasheet::cw_table [file join $cases cw_no_run.csv]
} -returnCodes error -match glob -result {*cw_no_run.csv: no run line}

test datasheet-7.9 {a table without values fails} -body {
    ::datasheet::cw_table [file join $cases cw_empty.csv]
} -returnCodes error -match glob -result {*cw_empty.csv: no values}

test datasheet-7.10 {the render needs the supply row's limit} -body {
    ::datasheet::render {} {} {} 1.6c 0123abc rc {} {} [::datasheet::cw_table [file join $cases cw_within.csv]]
} -returnCodes error -match glob -result {no supply_current row with a max*}

# input 1 dB compression

proc settled_rows {name} {
    ::datasheet::settled_points [file join $::cases $name] \
        [::datasheet::corner_names [file join $::root signoff lna_feedback.limits.toml]]
}

proc bench_point {corner figure} {
    list $corner [dict create p1db_dbm $figure]
}

proc compression_lines {points} {
    lassign [settled_rows settled.csv] commit rows settle
    ::datasheet::compression_section $points $commit $rows $settle
}

test datasheet-8.1 {the settled table gives its commit, a row a corner and the time held} -body {
    lassign [settled_rows settled.csv] commit rows settle
    list $commit [dict keys $rows] [dict get $rows fast refined_p1db_dbm] [dict get $rows fast temp] $settle
} -result {0123abc {typical slow fast slow_devices_fast_passives fast_devices_slow_passives} -32.105 -40 100}

test datasheet-8.16 {a settled table without the time held fails} -body {
    settled_rows settled_no_time.csv
} -returnCodes error -match glob -result {*settled_no_time.csv: no settled: N ns line}

test datasheet-8.2 {the committed settled table reads} -body {
    lassign [::datasheet::settled_points [file join $root design linearity settled.csv] \
        [::datasheet::corner_names [file join $root signoff lna_feedback.limits.toml]]] commit rows
    list [regexp {^[0-9a-f]{7,40}$} $commit] [dict size $rows]
} -result {1 5}

test datasheet-8.3 {a settled table without its commit fails} -body {
    settled_rows settled_no_commit.csv
} -returnCodes error -match glob -result {*settled_no_commit.csv: no commit line}

test datasheet-8.4 {a settled table with another header fails with its line} -body {
    settled_rows settled_header.csv
} -returnCodes error -match glob -result {*settled_header.csv:5: unexpected header: corner,temperature,*}

test datasheet-8.5 {a settled figure that is no number fails} -body {
    settled_rows settled_garbled.csv
} -returnCodes error -match glob -result {*settled_garbled.csv:7: bench_p1db_dbm of slow is not a number: '-30.64O'}

test datasheet-8.6 {a settled table without a corner fails} -body {
    settled_rows settled_missing.csv
} -returnCodes error -match glob -result {*settled_missing.csv: no row for fast}

test datasheet-8.7 {a corner given twice fails} -body {
    settled_rows settled_duplicate.csv
} -returnCodes error -match glob -result {*settled_duplicate.csv:11: a second row for typical}

test datasheet-8.8 {an unknown corner fails} -body {
    settled_rows settled_unknown.csv
} -returnCodes error -match glob -result {*settled_unknown.csv:8: unknown corner 'nosuch'}

test datasheet-8.9 {a row with a field missing fails} -body {
    settled_rows settled_short.csv
} -returnCodes error -match glob -result {*settled_short.csv:7: expected 8 fields, got 7}

test datasheet-8.10 {a missing settled table fails} -body {
    settled_rows none.csv
} -returnCodes error -match glob -result {*none.csv: no such file}

# The bench read -31.577 dBm at typical beside the settled -31.897 dBm.
test datasheet-8.11 {a bench figure just inside 0.05 dB of the settled table's, either side, is used} -body {
    lmap figure {-31.6269 -31.5271} {
        lindex [compression_lines [list [bench_point typical $figure]]] end
    }
} -result {{| typical | 27 | -31.63 | -31.58 | -31.90 | 0.32 |} {| typical | 27 | -31.53 | -31.58 | -31.90 | 0.32 |}}

test datasheet-8.12 {a bench figure just past 0.05 dB from the settled table's fails, either side} -body {
    lmap figure {-31.6271 -31.5269} {
        catch {compression_lines [list [bench_point typical $figure]]} message
        string match "linearity at typical: p1db_dbm is * dBm in this run and -31.577 dBm on commit 0123abc,*stale*" \
            $message
    }
} -result {1 1}

test datasheet-8.13 {the error range is the least and greatest over the corners, in either order} -body {
    set first [bench_point fast -31.822]
    set second [bench_point slow_devices_fast_passives -29.46]
    lmap points [list [list $first $second] [list $second $first]] {
        lindex [regexp -inline {reads \S+ to \S+ dB high} [lindex [compression_lines $points] 2]] 0
    }
} -result {{reads 0.28 to 0.35 dB high} {reads 0.28 to 0.35 dB high}}

test datasheet-8.14 {a missing linearity log fails with its path} -body {
    ::datasheet::corner_points [file join $cases run] linearity {typical nosuch} {p1db_dbm}
} -returnCodes error -match glob -result {*run/linearity/nosuch/run.log: no such file}

test datasheet-8.15 {a compression point that is no number fails} -body {
    ::datasheet::corner_points [file join $cases garbled_log] linearity {typical} {p1db_dbm}
} -returnCodes error -match glob -result {*run.log:2: p1db_dbm is not a number: "-31.6dBm"}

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
