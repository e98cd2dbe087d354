# design/settling on small raw files with known answers, and one settle.sh run

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set settling [file join $root design settling]
source [file join $settling raw.tcl]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set folder [file join [temporaryDirectory] settling]
file delete -force $folder
file mkdir $folder

# time points

# Four points before the event with the block off, then one every 10 ns. The
# points sit 3 ns off the 10 ns grid, so no threshold of the cases falls on a
# point and event + 1 us lies between two of them.
set event 2e-6
set stop 12u
set times {0.0 0.5e-6 1.0e-6 1.5e-6}
for {set k 0} {$k <= 1000} {incr k} {
    lappend times [expr {$event + ($k * 10 + 3) * 1e-9}]
}

# waveforms

# A waveform is zero before the event, and after it either
#   decay END EXCESS TAU FROM: END + EXCESS exp(-(u - FROM) / TAU)
#   steps END UNTIL EXCESS ...: END + EXCESS up to each UNTIL, then END
# with u the time after the event.
proc level {wave u} {
    if {$u < 0} {
        return 0.0
    }
    set rest [lassign $wave kind end]
    switch -- $kind {
        decay {
            lassign $rest excess tau from
            return [expr {$end + $excess * exp(-($u - $from) / $tau)}]
        }
        steps {
            foreach {until excess} $rest {
                if {$u < $until} {
                    return [expr {$end + $excess}]
                }
            }
            return $end
        }
    }
    error "unknown waveform $kind"
}

# supply current 1 mA + 0.1 mA exp(-u / 0.215 us)
set supply {decay 1e-3 1e-4 0.215e-6 0.0}

proc flat_supply {excess} {
    list steps 1e-3 0.5e-6 $excess
}

# raw files

# ngspice binary raw file; names are {name type} pairs, and a complex value
# is a pair of doubles
proc write_raw {path plot names points {complex 0}} {
    set header [list "Title: settling.test" "Date: Thu Jan  1 00:00:00  1970" "Plotname: $plot" \
        "Flags: [expr {$complex ? "complex" : "real"}]" "No. Variables: [llength $names]" \
        "No. Points: [llength $points]" "Variables:"]
    set index 0
    foreach pair $names {
        lassign $pair name type
        lappend header "\t$index\t$name\t$type"
        incr index
    }
    lappend header "Binary:"
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\n"
    foreach point $points {
        puts -nonewline $channel [binary format q* [concat {*}$point]]
    }
    close $channel
}

proc kind {name} {
    expr {[string match i(* $name] ? "current" : "voltage"}
}

# b1 of 150 ohm with a pole at 1 MHz, e2 at 12.6 times b1
proc write_ac {path} {
    set pi [expr {acos(-1.0)}]
    set points {}
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 50.0)}]
        set x [expr {$f / 1e6}]
        set re [expr {150.0 / (1 + $x * $x)}]
        set im [expr {-150.0 * $x / (1 + $x * $x)}]
        lappend points [list [list $f 0.0] [list $re $im] [list [expr {12.6 * $re}] [expr {12.6 * $im}]]]
    }
    write_raw $path "AC Analysis" {{frequency frequency} {v(xdut.b1) voltage} {v(xdut.e2) voltage}} $points 1
}

# A run folder as settle.sh leaves it. Branches are raw names and waveforms;
# the operating point holds 1 mA of supply and each branch's value at the end.
proc make_run {name supply {branches {}}} {
    set run [file join $::folder $name]
    file mkdir $run
    set end [expr {[lindex $::times end] - $::event}]

    set names {{v(xdut.b1) voltage} {i(vcc) current}}
    set values {0.8325 -1e-3}
    foreach {branch wave} $branches {
        lappend names [list $branch [kind $branch]]
        lappend values [level $wave $end]
    }
    write_raw [file join $run op.raw] "Operating Point" $names [list $values]

    write_ac [file join $run ac.raw]

    set points {}
    foreach t $::times {
        set u [expr {$t - $::event}]
        set point [list $t 0.8325 [expr {-[level $supply $u]}]]
        foreach {branch wave} $branches {
            lappend point [level $wave $u]
        }
        lappend points $point
    }
    write_raw [file join $run tran.raw] "Transient Analysis" [linsert $names 0 {time time}] $points
    return $run
}

# running the scripts

# exit code, standard output and the first line of standard error
proc run {args} {
    set errors [file join $::folder stderr.txt]
    set status [catch {exec {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [lindex [split [string trim [read $channel]] \n] 0]
    close $channel
    return [list $code $output $message]
}

proc table {run {stop 12u}} {
    run [info nameofexecutable] [file join $::settling table.tcl] $run $::event $stop
}

proc failure {run {stop 12u}} {
    lassign [table $run $stop] code output message
    list $code $message
}

proc table_text {run} {
    lassign [table $run] code output message
    if {$code} {
        error "table.tcl failed: $message"
    }
    return $output
}

proc line_of {text label} {
    foreach line [split $text \n] {
        if {[string first $label $line] >= 0} {
            return $line
        }
    }
    error "no line with \"$label\""
}

# branch rows as {name figures}
proc branch_rows {text} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "  branch *" $line]} {
            set inside 1
        } elseif {$inside && [string trim $line] ne ""} {
            lappend rows [list [string trim [string range $line 2 21]] [string range $line 23 end]]
        }
    }
    return $rows
}

proc branch_names {run} {
    lmap row [branch_rows [table_text $run]] {lindex $row 0}
}

proc figure_of {run name column} {
    foreach row [branch_rows [table_text $run]] {
        if {[lindex $row 0] eq $name} {
            return [lindex [lindex $row 1] $column]
        }
    }
    error "no row $name"
}

# supply current

set main [make_run main $supply]

test settling-1.1 {the header counts the points and names the event} -body {
    lindex [split [table_text $main] \n] 0
} -result {supply current, 1005 time points to 12.003 us, event 2.000 us}

# 1 + 0.1 exp(-1 / 0.215) mA, 0.0955 % over the operating point
test settling-1.2 {the operating point and the current at event + 1 us} -body {
    set text [table_text $main]
    list [line_of $text "op (PD low)"] [line_of $text "at event + 1 us"]
} -result {{  op (PD low)          1.000000 mA} {  at event + 1 us      1.000955 mA  +0.0955 % of op}}

# The excess falls to 1 % at 0.215 ln 10 = 0.4951 us; the first point after
# that is 0.503 us.
test settling-1.3 {1 % of op at the first point past 0.215 ln 10 us} -body {
    line_of [table_text $main] "within 1 %"
} -result {  within 1 % of op     0.503 us after the event}

# 0.215 ln 100 = 0.9901 us, first point 0.993 us
test settling-1.4 {0.1 % of op at the first point past 0.215 ln 100 us} -body {
    line_of [table_text $main] "within 0.1 %"
} -result {  within 0.1 % of op   0.993 us after the event}

# The peak after event + 1 us is the point at 1.003 us, 10 exp(-1.003 / 0.215)
# = 0.0942 % of the end; 1/e of it is reached 0.215 us later, at the point
# 0.220 us on.
test settling-1.5 {peak, 1/e time and fitted tau of the excess} -body {
    line_of [table_text $main] "excess over end"
} -result [format {  excess over end after event + 1 us: peak %+.4f %% at 1.003 us, 1/e in 0.220 us, fitted tau 0.215 us} \
    [expr {10 * exp(-1.003 / 0.215)}]]

# either side of the bands

# The supply sits at an offset for 0.5 us after the event, then at 1 mA. Back
# inside at the first point after the event reads 0.003 us, as the block is off
# before it.
foreach {number label excess one tenth} {
    1 {1.01 % above}  1.01e-5   0.503 0.503
    2 {0.99 % above}  0.99e-5   0.003 0.503
    3 {1.01 % below}  -1.01e-5  0.503 0.503
    4 {0.99 % below}  -0.99e-5  0.003 0.503
    5 {0.101 % above} 1.01e-6   0.003 0.503
    6 {0.099 % above} 0.99e-6   0.003 0.003
} {
    test settling-2.$number "$label the operating point for 0.5 us" -body {
        set text [table_text [make_run band_$number [flat_supply $excess]]]
        list [lindex [line_of $text "within 1 %"] 5] [lindex [line_of $text "within 0.1 %"] 5]
    } -result [list $one $tenth]
}

# branch currents

set xma {i(@n.xdut.xma.nsg13_hv_nmos[ids])}
set xmb {i(@n.xdut.xmb.nsg13_hv_nmos[ids])}
set grow {decay 10e-6 2e-6 0.315e-6 1.003e-6}
set sink {decay 10e-6 -3e-6 0.315e-6 1.003e-6}

test settling-3.1 {the larger move is listed first, given second} -body {
    branch_names [make_run branches_ab $supply [list $xma $grow $xmb $sink]]
} -result {{xmb ids} {xma ids}}

test settling-3.2 {the larger move is listed first, given first} -body {
    branch_names [make_run branches_ba $supply [list $xmb $sink $xma $grow]]
} -result {{xmb ids} {xma ids}}

test settling-3.3 {a move of 0.101 % of the end value is listed, 0.099 % is not} -body {
    branch_names [make_run branches_percent $supply [list \
        {i(@n.xdut.xmc.nsg13_hv_nmos[ids])} {decay 100e-6 0.101e-6 0.315e-6 1.003e-6} \
        {i(@n.xdut.xmd.nsg13_hv_nmos[ids])} {decay 100e-6 0.099e-6 0.315e-6 1.003e-6}]]
} -result {{xmc ids}}

test settling-3.4 {a branch ending at zero is listed from a 1.01 nA move, not 0.99 nA} -body {
    branch_names [make_run branches_floor $supply [list \
        {i(@c.xdut.xcf.c1[i])} {decay 0.0 1.01e-9 0.315e-6 1.003e-6} \
        {i(@c.xdut.xcin_1.c1[i])} {decay 0.0 0.99e-9 0.315e-6 1.003e-6}]]
} -result {{xcf i}}

test settling-3.5 {resistor flow nodes are branches, equal fingers one row} -body {
    branch_names [make_run branches_labels $supply [list \
        {v(n.xdut.xrb.nr1#flow(b_re1))} {decay 5e-6 1e-6 0.315e-6 1.003e-6} \
        {v(n.xdut.xrb.nr1#flow(b_re2))} {decay 5e-6 1e-6 0.315e-6 1.003e-6} \
        {i(@n.xdut.xmf1_1.nsg13_lv_nmos[ids])} {decay 40e-6 0.5e-6 0.315e-6 1.003e-6} \
        {i(@n.xdut.xmf1_2.nsg13_lv_nmos[ids])} {decay 40e-6 0.5e-6 0.315e-6 1.003e-6}]]
} -result {{xrb i} {xmf1_1 ids x2}}

# +2 uA up to 1.5 us, then -3 uA up to 2 us, and the other way round
set excursions [make_run branches_excursions $supply [list \
    {i(@n.xdut.xmp.nsg13_hv_nmos[ids])} {steps 10e-6 1.5e-6 2e-6 2.0e-6 -3e-6} \
    {i(@n.xdut.xmq.nsg13_hv_nmos[ids])} {steps 10e-6 1.5e-6 -3e-6 2.0e-6 2e-6}]]

test settling-3.6 {the larger excursion is the move, coming second} -body {
    list [figure_of $excursions {xmp ids} 2] [figure_of $excursions {xmp ids} 5]
} -result {-3.0000 1.503}

test settling-3.7 {the larger excursion is the move, coming first} -body {
    list [figure_of $excursions {xmq ids} 2] [figure_of $excursions {xmq ids} 5]
} -result {-3.0000 1.003}

# 2 uA on 10 uA is +20 % of its own end and +0.2 % of idd; 1/e of the
# excess comes 0.315 us after the peak, at the point 0.320 us on.
test settling-3.8 {a branch row prints every figure in its column format} -body {
    lindex [branch_rows [table_text [make_run branches_row $supply [list $xma $grow]]]] 0
} -result [list {xma ids} [format "%12s %12s %10s %9s %8s %8s %8s %8s" \
    10.0000 10.0000 +2.0000 +20.000 +0.200 1.003 0.320 0.315]]

# b1 at the operating point

test settling-4.1 {resistance, pole and capacitance of a 150 ohm, 1 MHz b1} -body {
    set text [table_text $main]
    regexp {resistance at 1 kHz\s+(\S+) ohm} $text -> resistance
    regexp {pole\s+(\S+) kHz, tau (\S+) us} $text -> pole tau
    regexp {capacitance\s+(\S+) pF} $text -> capacitance
    list $resistance [expr {abs($pole - 1000.0) < 2.0}] $tau [expr {abs($capacitance - 1061.0) < 2.5}] \
        [lindex [line_of $text "gain to e2"] 3]
} -result {150.0 1 0.159 1 12.60}

# missing and garbled input

test settling-5.1 {a missing tran.raw fails, naming it} -setup {
    set run [make_run no_tran $supply]
    file delete [file join $run tran.raw]
} -body {
    failure $run
} -match glob -result {1 {*no_tran/tran.raw*no such file*}}

test settling-5.2 {a missing op.raw fails, naming it} -setup {
    set run [make_run no_op $supply]
    file delete [file join $run op.raw]
} -body {
    failure $run
} -match glob -result {1 {*no_op/op.raw*no such file*}}

test settling-5.3 {a missing run folder fails, naming its op.raw} -body {
    failure [file join $folder no_such_run]
} -match glob -result {1 {*no_such_run/op.raw*no such file*}}

test settling-5.4 {a tran.raw cut short fails, naming it} -setup {
    set run [make_run truncated $supply]
    set path [file join $run tran.raw]
    file stat $path info
    set channel [open $path r+]
    chan truncate $channel [expr {$info(size) - 100}]
    close $channel
} -body {
    failure $run
} -match glob -result {1 {*truncated/tran.raw: * values for 3 x 1005}}

test settling-5.5 {a tran.raw that is not a raw file fails, naming it} -setup {
    set run [make_run garbled $supply]
    set channel [open [file join $run tran.raw] w]
    puts $channel "not a raw file"
    close $channel
} -body {
    failure $run
} -match glob -result {1 {*garbled/tran.raw: not a binary raw file}}

test settling-5.6 {an ASCII raw file is refused, naming it} -setup {
    set run [make_run ascii $supply]
    set channel [open [file join $run tran.raw] w]
    puts $channel "Title: settling.test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 1"
    puts $channel "Variables:\n\t0\ttime\ttime\n\t1\ti(vcc)\tcurrent\nValues:\n 0\t0.000000e+00\n\t-1.000000e-03"
    close $channel
} -body {
    failure $run
} -match glob -result {1 {*ascii/tran.raw: not a binary raw file}}

test settling-5.7 {a tran.raw without i(vcc) fails, naming it} -setup {
    set run [make_run no_idd $supply]
    write_raw [file join $run tran.raw] "Transient Analysis" {{time time} {v(xdut.b1) voltage}} \
        [lmap t $::times {list $t 0.8325}]
} -body {
    failure $run
} -match glob -result {1 {table.tcl: no i(vcc) in */no_idd/tran.raw}}

test settling-5.8 {an op.raw without i(vcc) fails, naming it} -setup {
    set run [make_run no_op_idd $supply]
    write_raw [file join $run op.raw] "Operating Point" {{v(xdut.b1) voltage}} {{0.8325}}
} -body {
    failure $run
} -match glob -result {1 {*no_op_idd/op.raw*}}

test settling-5.9 {an ac.raw without b1 fails, naming it} -setup {
    set run [make_run no_b1 $supply]
    write_raw [file join $run ac.raw] "AC Analysis" {{frequency frequency} {v(xdut.e2) voltage}} \
        {{{1e3 0.0} {1890.0 0.0}} {{1e4 0.0} {1890.0 0.0}}} 1
} -body {
    failure $run
} -match glob -result {1 {*no_b1/ac.raw*}}

test settling-5.10 {a tran.raw holding an AC analysis fails, naming it} -setup {
    set run [make_run ac_as_tran $supply]
    write_ac [file join $run tran.raw]
} -body {
    failure $run
} -match glob -result {1 {table.tcl: */ac_as_tran/tran.raw holds no transient}}

test settling-5.11 {a transient that ends before STOP fails, naming its file} -body {
    failure $main 12.1u
} -match glob -result {1 {table.tcl: *main/tran.raw*before 12.1u}}

# raw.tcl and trace.tcl

test settling-6.1 {read_raw reads a complex plot as pairs, names without v()} -body {
    set raw [read_raw [file join $main ac.raw]]
    list [lindex $raw 0] [lindex $raw 1] [lindex $raw 3] [lmap value [lindex [column $raw 1] 0] {format %.6f $value}] \
        [lindex [column $raw 0] end]
} -result {{frequency xdut.b1 xdut.e2} 251 2 {149.999850 -0.150000} {100000000.0 0.0}}

test settling-6.2 {at_time on a point, between points and past the end} -body {
    list [at_time {0.0 1.0 2.0} {5.0 7.0 11.0} 1.0] [at_time {0.0 1.0 2.0} {5.0 7.0 11.0} 1.25] \
        [at_time {0.0 1.0 2.0} {5.0 7.0 11.0} 3.0]
} -result {7.0 8.0 11.0}

proc trace_run {args} {
    run [info nameofexecutable] [file join $::settling trace.tcl] {*}$args
}

# -(1 + 0.1 exp(-0.5 / 0.215)) mA at 0.5 us
test settling-6.3 {trace.tcl prints a node and i(vcc) after the event} -body {
    lassign [trace_run [file join $main tran.raw] $event b1 i(vcc)] code output
    list $code [lindex [split $output \n] 0] [line_of $output "    0.500 "]
} -result [list 0 [format "%9s %13s %13s" "after us" b1 i(vcc)] \
    [format "%9.3f %13.6g %13.6g" 0.5 0.8325 [expr {-(1e-3 + 1e-4 * exp(-0.5 / 0.215))}]]]

test settling-6.4 {trace.tcl stops at the last offset inside the run} -body {
    lindex [split [lindex [trace_run [file join $main tran.raw] $event b1] 1] \n] end
} -result [format "%9.3f %13.6g" 10.0 0.8325]

test settling-6.5 {trace.tcl on a vector the file lacks fails, naming both} -body {
    lassign [trace_run [file join $main tran.raw] $event nosuch] code output message
    list $code $message
} -match glob -result {1 {trace.tcl: no nosuch in */main/tran.raw}}

test settling-6.6 {trace.tcl on a missing file fails, naming it} -body {
    lassign [trace_run [file join $folder nosuch.raw] $event b1] code output message
    list $code $message
} -match glob -result {1 {*nosuch.raw*no such file*}}

# settle.sh

proc settle {netlist corner temperature runFolder args} {
    run env -u METHOD -u RELTOL -u WINDOW {*}$args sh [file join $::settling settle.sh] \
        $netlist $corner $temperature $runFolder
}

set netlist [file join $root build netlist lna_feedback.spice]

test settling-7.1 {an unknown corner fails} -body {
    lrange [settle $netlist nocorner 27 [file join $folder settle_corner]] 0 2
} -result {2 {} {settle.sh: unknown corner 'nocorner'}}

test settling-7.2 {an unknown METHOD fails} -body {
    lrange [settle $netlist typical 27 [file join $folder settle_method] METHOD=euler] 0 2
} -result {2 {} {settle.sh: METHOD is gear or trap, not 'euler'}}

test settling-7.3 {a missing netlist fails, naming it} -body {
    lassign [settle [file join $folder nosuch.spice] typical 27 [file join $folder settle_missing]] code output message
    list [expr {$code != 0}] $message
} -match glob -result {1 {*settling/nosuch.spice*}}

test settling-7.4 {a netlist in a missing folder fails, naming it} -body {
    lassign [settle [file join $folder nosuch nosuch.spice] typical 27 [file join $folder settle_folder]] code output message
    list [expr {$code != 0}] $message
} -match glob -result {1 {*nosuch/nosuch.spice*}}

test settling-7.5 {settle.sh on the schematic netlist at typical, 27 C prints the whole table} -body {
    if {![file isfile $netlist]} {
        error "$netlist is missing, run make netlist"
    }
    set runFolder [file join $folder settle_typical]
    lassign [settle $netlist typical 27 $runFolder] code output message
    if {$code} {
        error "settle.sh failed: $message"
    }
    set lines [split $output \n]
    set rows [branch_rows $output]
    set moves [lmap row $rows {expr {abs([lindex $row 1 2])}}]
    set channel [open [file join $runFolder table.txt]]
    set kept [string trimright [read $channel]]
    close $channel
    file delete -force $runFolder
    list [regexp {^supply current, \d+ time points to 111\.003 us, event 11\.003 us$} [lindex $lines 0]] \
        [regexp {within 1 % of op\s+\d+\.\d{3} us after the event} $output] \
        [regexp {within 0\.1 % of op\s+\d+\.\d{3} us after the event} $output] \
        [regexp {fitted tau \d+\.\d{3} us} $output] \
        [regexp {resistance at 1 kHz\s+\d+\.\d ohm} $output] \
        [expr {[llength $rows] > 0}] \
        [expr {$moves eq [lsort -real -decreasing $moves]}] \
        [expr {$kept eq $output}]
} -result {1 1 1 1 1 1 1 1}

file delete -force $folder
cleanupTests
