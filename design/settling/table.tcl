# What still moves after the event of a long start-up run, against the operating point
#   tclsh table.tcl RUN EVENT STOP

source [file join [file dirname [info script]] raw.tcl]

# excess over the final value from t1 on: its peak, the time from the peak to
# 1/e of it, and a fitted time constant
proc decay {times xs t1} {
    set final [lindex $xs end]
    set tend [lindex $times end]
    set peak 0.0
    set tpeak $t1
    foreach t $times x $xs {
        if {$t < $t1} { continue }
        if {abs($x - $final) > abs($peak)} { set peak [expr {$x - $final}]; set tpeak $t }
    }
    set tau_e ""
    set fit ""
    if {$peak == 0.0} { return [list 0.0 $tpeak $tau_e $fit] }
    foreach t $times x $xs {
        if {$t < $tpeak} { continue }
        if {abs($x - $final) <= abs($peak) / exp(1)} { set tau_e [expr {$t - $tpeak}]; break }
    }

    # The fit stops at 5 % of the peak, or a tenth of the window before the
    # end, because the excess is taken against the last point.
    set limit [expr {$tend - 0.1 * ($tend - $t1)}]
    set n 0
    set st 0.0; set sy 0.0; set stt 0.0; set sty 0.0
    foreach t $times x $xs {
        if {$t < $tpeak} { continue }
        set e [expr {($x - $final) / $peak}]
        if {$e < 0.05 || $t > $limit} { break }
        set y [expr {log($e)}]
        set u [expr {$t - $tpeak}]
        incr n
        set st [expr {$st + $u}]; set sy [expr {$sy + $y}]
        set stt [expr {$stt + $u * $u}]; set sty [expr {$sty + $u * $y}]
    }
    if {$n >= 5} {
        set slope [expr {($n * $sty - $st * $sy) / ($n * $stt - $st * $st)}]
        if {$slope < 0} { set fit [expr {-1.0 / $slope}] }
    }
    return [list $peak $tpeak $tau_e $fit]
}

proc label {name} {
    if {$name eq "i(vcc)"} { return "idd" }
    if {[regexp {^@[a-z]\.xdut\.([^.]+)\.[^\[]+\[([a-z]+)\]$} $name -> device what]} { return "$device $what" }
    if {[regexp {^n\.xdut\.([^.]+)\.nr1#flow\(b_re1\)$} $name -> device]} { return "$device i" }
    if {[regexp {^xdut\.(.+)$} $name -> node]} { return $node }
    return $name
}

proc us {value} {
    if {$value eq ""} { return "-" }
    return [format %.3f [expr {$value * 1e6}]]
}

lassign $argv run event stop
set op_path [file join $run op.raw]
set tran_path [file join $run tran.raw]
set ac_path [file join $run ac.raw]
set op [read_raw $op_path]
set tran [read_raw $tran_path]
set ac [read_raw $ac_path]
if {[lindex $tran 0 0] ne "time"} {
    puts stderr "table.tcl: $tran_path holds no transient"
    exit 1
}
set times [column $tran 0]
set tend [lindex $times end]
set stop_s [expr {[string map {u e-6} $stop]}]
if {$tend < $stop_s * (1 - 1e-6)} {
    puts stderr "table.tcl: $tran_path ends at $tend s, before $stop"
    exit 1
}
set t1 [expr {$event + 1e-6}]
set op_names [lindex $op 0]

# supply current
set idd_index [lsearch -exact [lindex $tran 0] "i(vcc)"]
if {$idd_index < 0} { puts stderr "table.tcl: no i(vcc) in $tran_path"; exit 1 }
set idd_op_index [lsearch -exact $op_names "i(vcc)"]
if {$idd_op_index < 0} { puts stderr "table.tcl: no i(vcc) in $op_path"; exit 1 }
set idd {}
foreach value [column $tran $idd_index] { lappend idd [expr {-$value}] }
set idd_op [expr {-[lindex [lindex $op 2] $idd_op_index]}]
set idd_end [lindex $idd end]
# first time point back inside the band for good, as the startup bench reads it
proc back_inside {times xs reference band} {
    set back [lindex $times 0]
    set outside 0
    foreach t $times x $xs {
        if {abs($x - $reference) > $band * $reference} {
            set outside 1
        } elseif {$outside} {
            set back $t
            set outside 0
        }
    }
    if {$outside} { return [lindex $times end] }
    return $back
}
set last_out [back_inside $times $idd $idd_op 0.01]
set last_tenth [back_inside $times $idd $idd_op 0.001]
lassign [decay $times $idd $t1] peak tpeak tau_e fit
puts "supply current, [llength $times] time points to [us $tend] us, event [us $event] us"
puts [format "  op (PD low)          %.6f mA" [expr {$idd_op * 1e3}]]
puts [format "  at event + 1 us      %.6f mA  %+.4f %% of op" [expr {[at_time $times $idd $t1] * 1e3}] [expr {([at_time $times $idd $t1] / $idd_op - 1) * 100}]]
puts [format "  at end               %.6f mA  %+.4f %% of op" [expr {$idd_end * 1e3}] [expr {($idd_end / $idd_op - 1) * 100}]]
puts [format "  within 1 %% of op     %s us after the event" [us [expr {max(0.0, $last_out - $event)}]]]
puts [format "  within 0.1 %% of op   %s us after the event" [us [expr {max(0.0, $last_tenth - $event)}]]]
puts [format "  excess over end after event + 1 us: peak %+.4f %% at %s us, 1/e in %s us, fitted tau %s us" \
    [expr {$peak / $idd_end * 100}] [us [expr {$tpeak - $event}]] [us $tau_e] [us $fit]]

puts ""

# Q1's base at the operating point
# The 1 A probe into b1 gives the node's resistance at low frequency and its
# pole; the pole's time constant over that resistance is the capacitance that
# RB charges, Miller part of CF included.
set frequencies [lmap pair [column $ac 0] {lindex $pair 0}]
proc magnitudes {raw node} {
    set index [lsearch -exact [lindex $raw 0] "xdut.$node"]
    if {$index < 0} { return {} }
    lmap pair [column $raw $index] {expr {hypot([lindex $pair 0], [lindex $pair 1])}}
}
set z [magnitudes $ac b1]
if {$z eq ""} { puts stderr "table.tcl: no xdut.b1 in $ac_path"; exit 1 }
set z0 [lindex $z 0]
set pole ""
foreach f $frequencies value $z {
    if {$value < $z0 / sqrt(2)} { set pole $f; break }
    set f_before $f
    set value_before $value
}
if {$pole eq ""} { puts stderr "table.tcl: no pole at b1 below [lindex $frequencies end] Hz"; exit 1 }
set pole [expr {exp(log($f_before) + log($pole / $f_before) * log($value_before / ($z0 / sqrt(2))) / log($value_before / $value))}]
set tau_ac [expr {1.0 / (2 * acos(-1) * $pole)}]
puts "b1 at the operating point, from a 1 A probe"
puts [format "  resistance at 1 kHz  %.1f ohm" $z0]
puts [format "  pole                 %.1f kHz, tau %.3f us" [expr {$pole / 1e3}] [expr {$tau_ac * 1e6}]]
puts [format "  capacitance          %.1f pF" [expr {$tau_ac / $z0 * 1e12}]]
foreach node {e2 fb c1} {
    set gain [magnitudes $ac $node]
    if {$gain ne ""} { puts [format "  gain to %-4s         %.2f at 1 kHz" $node [expr {[lindex $gain 0] / $z0}]] }
}

# core nodes, end of the transient against the operating point
puts ""
puts "core nodes: op (PD low), end of transient, difference, largest move after event + 1 us"
puts [format "  %-6s %10s %10s %10s %10s %9s" node "op V" "tran V" "diff mV" "move mV" "1/e us"]
foreach node {b1 b3 b3x c1 e2 gf vbias na nb eb vcore hg en cs bs ks ksb} {
    set index [lsearch -exact [lindex $tran 0] "xdut.$node"]
    set op_index [lsearch -exact $op_names "xdut.$node"]
    if {$index < 0 || $op_index < 0} { puts "  $node: not saved"; continue }
    set xs [column $tran $index]
    set x_op [lindex [lindex $op 2] $op_index]
    lassign [decay $times $xs $t1] peak tpeak tau_e fit
    puts [format "  %-6s %10.6f %10.6f %+10.4f %+10.4f %9s" $node $x_op [lindex $xs end] \
        [expr {([lindex $xs end] - $x_op) * 1e3}] [expr {$peak * 1e3}] [us $tau_e]]
}

# branch currents that move by more than 0.1 % of their end value after
# event + 1 us; moves below 1 nA are left out, and a branch that ends below
# 1 nA (a capacitor, the RF path) is listed by its move alone
set rows {}
set index 0
foreach name [lindex $tran 0] {
    if {[regexp {^@|#flow\(b_re1\)$} $name]} {
        set xs [column $tran $index]
        set final [lindex $xs end]
        lassign [decay $times $xs $t1] peak tpeak tau_e fit
        if {abs($peak) > 1e-3 * abs($final) && abs($peak) > 1e-9} {
            set op_index [lsearch -exact $op_names $name]
            set x_op ""
            if {$op_index >= 0} { set x_op [lindex [lindex $op 2] $op_index] }
            lappend rows [list [label $name] $final $x_op $peak $tpeak $tau_e $fit]
        }
    }
    incr index
}
puts ""
puts "branch currents moving by more than 0.1 % after event + 1 us ([llength $rows])"
puts [format "  %-20s %12s %12s %10s %9s %8s %8s %8s %8s" branch "end uA" "op uA" "move uA" "move %" "of idd %" "peak us" "1/e us" "fit us"]
proc by_move {a b} {
    set a [expr {abs([lindex $a 3])}]
    set b [expr {abs([lindex $b 3])}]
    expr {$a < $b ? 1 : ($a > $b ? -1 : 0)}
}
# Fingers and parallel devices print as one row with their count, when every
# figure of the row agrees.
set lines {}
foreach row [lsort -command by_move $rows] {
    lassign $row name final x_op peak tpeak tau_e fit
    # formatted outside expr, which would read +20.000 back as 20.0
    set op_figure "-"
    if {$x_op ne ""} { set op_figure [format %.4f [expr {$x_op * 1e6}]] }
    set own "-"
    if {abs($final) > 1e-9} { set own [format %+.3f [expr {$peak / abs($final) * 100}]] }
    set figures [format "%12.4f %12s %+10.4f %9s %+8.3f %8s %8s %8s" [expr {$final * 1e6}] \
        $op_figure [expr {$peak * 1e6}] $own [expr {$peak / $idd_end * 100}] \
        [us [expr {$tpeak - $event}]] [us $tau_e] [us $fit]]
    if {[llength $lines] && [lindex $lines end 1] eq $figures} {
        lset lines end 2 [expr {[lindex $lines end 2] + 1}]
    } else {
        lappend lines [list $name $figures 1]
    }
}
foreach line $lines {
    lassign $line name figures count
    if {$count > 1} { append name " x$count" }
    puts [format "  %-20s %s" $name $figures]
}
