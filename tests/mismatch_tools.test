# design/mismatch: loop_gain.sh, npn_sigma.sh and attempts.py

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set mismatch [file join $root design mismatch]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

set netlist [file join $root build netlist lna_feedback.spice]

# The scripts write build/mismatch under the folder they run in, so each
# runs in its own folder under the tcltest temp folder.
set folder [file join [temporaryDirectory] mismatch_tools]
file delete -force $folder
file mkdir $folder

proc fresh {name} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# exit code, standard output and standard error of a command run in a folder
proc run_in {where args} {
    set errors [file join $::folder stderr.txt]
    set here [pwd]
    cd $where
    try {
        set status [catch {exec {*}$args 2> $errors} output options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "[lindex $args 0] did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output [string trim [read_text $errors]]
}

proc need_netlist {} {
    if {![file isfile $::netlist]} {
        error "$::netlist is missing, run make netlist"
    }
}

# loop_gain.sh

proc loop_gain {args} {
    run_in [fresh loop_gain] sh [file join $::mismatch loop_gain.sh] {*}$args
}

set standin [file join $root tests cases loop_gain standin.spice]

# the stand-in with some of its text replaced, under a name of its own
proc standin_with {name args} {
    write_text [file join $::folder $name] [string map $args [read_text $::standin]]
}

# a block whose pair is given by its XMA line, enough for the script to refuse it
proc pair_netlist {name xma} {
    write_text [file join $::folder $name] [join [list \
        ".subckt lna_feedback RFIN RFOUT PD VCC GND" \
        "XRSF c1 cs1 GND rhigh w=0.5u l=19u m=1 b=0" \
        {*}$xma \
        "XMB db vr st GND sg13_hv_nmos w=10u l=2u ng=2 m=1" \
        "XQ3 b3 b3x GND GND npn13G2 Nx=1" \
        ".ends" ""] \n]
}

set noPair [pair_netlist no_pair.spice {}]
set wrongGate [pair_netlist wrong_gate.spice {{XMA b3x b3 st GND sg13_hv_nmos w=10u l=2u ng=2 m=1}}]
set pairOnly [standin_with pair_only.spice "RQ3 b3x" "RQ3 b3y" "CQ3 b3x" "CQ3 b3y" "Emain main GND b3x" "Emain main GND b3y" "Eside vr GND b3x" "Eside vr GND b3y"]
set continued [standin_with continued.spice "Rmain main cs1 1k" "Rmain main cs1\n+ 1k"]
set otherName [standin_with other_name.spice ".subckt lna_feedback " ".subckt lna_other "]

# parts of a result line
proc loop_line {line} {
    if {![regexp {^typical 27 (\w+): supply (-?\d+\.\d{3}) mA, loop gain (-?\d+\.\d\d) dB at 1 kHz, unity at (\d+\.\d{3}) MHz, phase margin (-?\d+\.\d) deg, at most (-?\d+\.\d) dB above 100 MHz \([^()]+\)$} \
            $line -> method supply gain unity margin high]} {
        error "unexpected line: $line"
    }
    dict create method $method supply $supply gain $gain unity $unity margin $margin high $high
}

proc loop_lines {args} {
    lassign [loop_gain {*}$args] code output message
    if {$code} {
        error "loop_gain.sh failed: $message"
    }
    lmap line [split $output \n] {loop_line $line}
}

test loop_gain-1.1 {an unknown corner fails} -body {
    loop_gain nocorner 27 $standin
} -result {2 {} {loop_gain.sh: unknown corner 'nocorner'}}

test loop_gain-1.2 {a temperature that is a word fails} -body {
    loop_gain typical warm $standin
} -result {2 {} {loop_gain.sh: TEMP must be a number, not 'warm'}}

# ngspice reads 1O0 as no temperature and runs at 27 C
test loop_gain-1.3 {a temperature with a letter O for a zero fails} -body {
    loop_gain typical 1O0 $standin
} -result {2 {} {loop_gain.sh: TEMP must be a number, not '1O0'}}

test loop_gain-1.4 {a missing netlist fails, naming it} -body {
    loop_gain typical 27 [file join $folder nosuch.spice]
} -result [list 2 {} "loop_gain.sh: [file join $folder nosuch.spice]: netlist not found"]

test loop_gain-1.5 {a netlist without the pair's output fails, naming it} -body {
    loop_gain typical 27 $noPair
} -result [list 1 {} "loop_gain.sh: $noPair: no MOS terminal on b3x (the pair's output), where the output method opens the loop"]

test loop_gain-1.6 {an MA whose gate is not on cs1 fails the gate break} -body {
    loop_gain -m gate typical 27 $wrongGate
} -result [list 1 {} "loop_gain.sh: $wrongGate: no MOS with its gate on cs1 and a terminal on b3x (MA), where the gate method opens the loop"]

test loop_gain-1.7 {no temperature fails with the usage} -body {
    loop_gain typical
} -result {2 {} {usage: sh design/mismatch/loop_gain.sh [-m output,rb,gate] CORNER TEMP [NETLIST]}}

test loop_gain-1.8 {a fourth argument fails with the usage} -body {
    loop_gain typical 27 $standin output
} -result {2 {} {usage: sh design/mismatch/loop_gain.sh [-m output,rb,gate] CORNER TEMP [NETLIST]}}

test loop_gain-1.9 {an unknown method after a known one fails} -body {
    loop_gain -m output,tian typical 27 $standin
} -result {2 {} {loop_gain.sh: unknown method 'tian', not one of output, rb and gate}}

test loop_gain-1.10 {an empty list of methods fails} -body {
    loop_gain -m "" typical 27 $standin
} -result {2 {} {loop_gain.sh: -m needs at least one method}}

test loop_gain-1.11 {a netlist without RB fails the rb method, naming it} -body {
    loop_gain -m rb typical 27 $standin
} -result [list 1 {} "loop_gain.sh: $standin: no device from b3 to b1 (RB), where the rb method opens the loop"]

test loop_gain-1.12 {a b3x that holds the pair alone fails, naming it} -body {
    loop_gain -m output typical 27 $pairOnly
} -result [list 1 {} "loop_gain.sh: $pairOnly: no node b3x, the main node of that net"]

test loop_gain-1.13 {a continuation line fails, naming its line} -body {
    set line [expr {[lsearch [split [read_text $continued] \n] "+ 1k"] + 1}]
    lassign [loop_gain typical 27 $continued] code output message
    list $code $output $line [expr {$message eq "loop_gain.sh: $continued:$line: continuation lines are not read, join them first"}]
} -result {1 {} 24 1}

test loop_gain-1.14 {a netlist without lna_feedback fails, naming it} -body {
    loop_gain -m gate typical 27 $otherName
} -result [list 1 {} "loop_gain.sh: $otherName: no .subckt lna_feedback"]

# a path with the script's own tools and no ngspice
test loop_gain-1.15 {without ngspice on the path the script fails} -body {
    set tools [file join $folder tools]
    file delete -force $tools
    file mkdir $tools
    foreach tool {awk basename cp dirname grep mkdir rm sh sort tr} {
        file link -symbolic [file join $tools $tool] [lindex [auto_execok $tool] 0]
    }
    set path $env(PATH)
    set env(PATH) $tools
    try {
        loop_gain typical 27 $standin
    } finally {
        set env(PATH) $path
    }
} -result {2 {} {loop_gain.sh: ngspice not found}}

# The stand-in's loop gain by its own formula, and the break at MA's gate,
# where the positive path to vr stays closed.
proc complex {re {im 0}} {list $re $im}
proc times {a b} {
    lassign $a p q; lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc over {a b} {
    lassign $a p q; lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}
proc plus {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}

proc standin_loop {method f} {
    set pole [plus [complex 1] [complex 0 [expr {$f / 1e5}]]]
    set path [over [complex 3] [plus [complex 1] [complex 0 [expr {$f / 1e7}]]]]
    if {$method eq "output"} {
        return [over [times [complex 10] [plus $path [complex -0.04]]] $pole]
    }
    over [times [complex 10] $path] [plus $pole [complex -0.4]]
}

proc decibels {z} {expr {20 * log10(hypot([lindex $z 0], [lindex $z 1]))}}

# gain at 1 kHz, unity-gain frequency and phase margin, the crossing by bisection
proc standin_figures {method} {
    set low 1e5
    set high 1e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[decibels [standin_loop $method $middle]] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [standin_loop $method $low] re im
    list [decibels [standin_loop $method 1e3]] [expr {$low / 1e6}] [expr {180 + atan2($im, $re) * 180 / acos(-1)}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one run of the stand-in, shared by the tests below
proc standin_line {index} {
    if {![info exists ::standinLines]} {
        set ::standinLines [loop_lines typical 27 $::standin]
    }
    lindex $::standinLines $index
}

test loop_gain-2.1 {the stand-in by injection at the pair's output: 29.43 dB, 2.845 MHz, 75.9 deg} -body {
    set line [standin_line 0]
    lassign [standin_figures output] gain unity margin
    list [dict get $line method] [near [dict get $line gain] $gain 0.01] \
        [near [dict get $line unity] $unity [expr {0.002 * $unity}]] [near [dict get $line margin] $margin 0.2]
} -result {output 1 1 1}

test loop_gain-2.2 {the stand-in by the break at MA's gate: 33.98 dB, 2.882 MHz, 75.1 deg} -body {
    set line [standin_line 1]
    lassign [standin_figures gate] gain unity margin
    list [dict get $line method] [near [dict get $line gain] $gain 0.01] \
        [near [dict get $line unity] $unity [expr {0.002 * $unity}]] [near [dict get $line margin] $margin 0.2]
} -result {gate 1 1 1}

# The voltage and current ratios are each 2 T + 1 here, so either alone
# would read 6 dB high.
test loop_gain-2.3 {the stand-in's voltage and current ratios are about twice its loop gain} -body {
    standin_line 0
    set log [read_text [file join $folder loop_gain build mismatch loop_gain loop_gain typical-27 output.log]]
    regexp -line {^voltage_ratio_db *= *(\S+)} $log -> voltage
    regexp -line {^current_ratio_db *= *(\S+)} $log -> current
    set expected [expr {20 * log10(2 * 29.6 + 1)}]
    list [near $voltage $expected 0.01] [near $current $expected 0.01]
} -result {1 1}

test loop_gain-2.4 {a stand-in with a positive loop fails} -body {
    lassign [loop_gain -m output typical 27 [standin_with positive.spice "GND b3x GND 3" "GND b3x GND -3"]] code output message
    list $code $output [string match {loop_gain.sh: the loop is positive at 1 kHz (phase 179.* deg), see build/mismatch/loop_gain/*/typical-27/output.log} $message]
} -result {1 {} 1}

test loop_gain-2.5 {a stand-in whose loop gain never reaches 0 dB fails} -body {
    lassign [loop_gain -m output typical 27 [standin_with small.spice "GND b3x GND 3" "GND b3x GND 0.05"]] code output message
    list $code $output [string match {loop_gain.sh: no crossing_hz in build/mismatch/loop_gain/*/typical-27/output.log} $message]
} -result {1 {} 1}

test loop_gain-2.6 {a simulation that stops fails the script} -body {
    lassign [loop_gain -m gate typical 27 [standin_with unknown.spice "RQ3 b3x GND 20k" "RQ3 b3x GND 20k\nXQ3 b3x GND nokit_device"]] code output message
    list $code $output [string match {loop_gain.sh: ngspice failed on build/mismatch/loop_gain/*/typical-27/gate.deck, see *gate.log} $message]
} -result {1 {} 1}

test loop_gain-3.1 {the schematic's loop at typical, 27 C: both methods, margin above 45 deg} -body {
    need_netlist
    set lines [loop_lines typical 27 $netlist]
    lassign $lines output gate
    list [dict get $output method] [expr {[dict get $output gain] > 15 && [dict get $output gain] < 30}] \
        [expr {[dict get $output margin] > 45}] [dict get $gate method] \
        [expr {[dict get $gate gain] > [dict get $output gain]}] [expr {[dict get $output supply] > 2}]
} -result {output 1 1 gate 1 1}

# npn_sigma.sh

proc npn_sigma {args} {
    run_in [fresh npn_sigma] sh [file join $::mismatch npn_sigma.sh] {*}$args
}

proc sigma_lines {seeds} {
    lassign [npn_sigma $seeds] code output message
    if {$code} {
        error "npn_sigma.sh failed: $message"
    }
    return $output
}

test npn_sigma-1.1 {a count that is a word fails} -body {
    npn_sigma three
} -result {2 {} {npn_sigma.sh: SEEDS must be a count, not 'three'}}

test npn_sigma-1.2 {three seeds give one line for each of Nx=1, 4 and 10} -body {
    lmap line [split [sigma_lines 3] \n] {
        regexp -inline {^Nx=(\d+) +mean \S+ A, sigma/mean \d\.\d{4} over (\d+) seeds$} $line
    }
} -match glob -result {{* 1 3} {* 4 3} {* 10 3}}

test npn_sigma-1.3 {the same count gives the same figures} -body {
    expr {[sigma_lines 3] eq [sigma_lines 3]}
} -result 1

test npn_sigma-1.4 {two seeds, the least that give a sigma, pass} -body {
    llength [regexp -all -inline {over 2 seeds} [sigma_lines 2]]
} -result 3

test npn_sigma-1.5 {one seed fails, as it gives no sigma} -body {
    lassign [npn_sigma 1] code output message
    list [expr {$code != 0}] [string match "npn_sigma.sh: *" $message]
} -result {1 1}

test npn_sigma-1.6 {no seeds fail with the script's own message} -body {
    lassign [npn_sigma 0] code output message
    list [expr {$code != 0}] [string match "npn_sigma.sh: *" $message]
} -result {1 1}

# attempts.py

# Q1 as three Nx=10 devices, Q3, its reference XMPC and RB3 in 30 parts
proc attempts_netlist {args} {
    array set option {-q1 3 -q3 1 -rb3 30}
    array set option $args
    set lines {".subckt lna_feedback RFIN RFOUT PD VCC GND"}
    foreach part [lrange {a b c} 0 [expr {$option(-q1) - 1}]] {
        lappend lines "XQ1$part c1 b1 GND GND npn13G2 Nx=10"
    }
    if {$option(-q3)} {
        lappend lines "XQ3 b3 b3x GND GND npn13G2 Nx=1"
    }
    for {set k 1} {$k <= $option(-rb3)} {incr k} {
        set head [expr {$k == 1 ? "b3" : "rb3_[expr {$k - 1}]"}]
        set tail [expr {$k == $option(-rb3) ? "b3x" : "rb3_$k"}]
        lappend lines "XRB3_$k $head $tail GND rppd w=1u l=11.14u m=1 b=0"
    }
    lappend lines "XMPC b3 nb vbias vbias sg13_hv_pmos w=200u l=1u ng=20 m=1" ".ends"
    join $lines \n
}

set attemptsConfig {[[cell]]
name = "lna_feedback"
schematic = "build/netlist/lna_feedback.spice"

[[fault]]
name = "emitter_count"
fails = "spec:nf_band"

[[spec]]
name = "stability_sweep_end"
min = 50
}

# a folder laid out as the checkout, with either input left out when empty
proc attempts_folder {name netlistText configText} {
    set where [fresh $name]
    if {$netlistText ne ""} {
        write_text [file join $where build netlist lna_feedback.spice] $netlistText
    }
    if {$configText ne ""} {
        write_text [file join $where signoff lna_feedback.toml] $configText
    }
    return $where
}

proc attempts {where} {
    run_in $where $::python [file join $::mismatch attempts.py]
}

proc lines_like {path pattern} {
    lsearch -all -inline -regexp [split [read_text $path] \n] $pattern
}

test attempts-1.1 {a missing netlist fails, naming it} -body {
    attempts [attempts_folder attempts_no_netlist "" $attemptsConfig]
} -result {1 {} {attempts.py: build/netlist/lna_feedback.spice: No such file or directory (run make netlist first)}}

test attempts-1.2 {a missing configuration fails, naming it} -body {
    attempts [attempts_folder attempts_no_config [attempts_netlist] ""]
} -match glob -result {1 {} {attempts.py: signoff/lna_feedback.toml: No such file or directory*}}

test attempts-1.3 {a netlist without XQ3 fails, naming it} -body {
    attempts [attempts_folder attempts_no_q3 [attempts_netlist -q3 0] $attemptsConfig]
} -match glob -result {1 {} {attempts.py: build/netlist/lna_feedback.spice does not hold one XQ3, *'XQ3': 0*}}

test attempts-1.4 {RB3 in 29 parts fails} -body {
    attempts [attempts_folder attempts_rb3 [attempts_netlist -rb3 29] $attemptsConfig]
} -match glob -result {1 {} {attempts.py: build/netlist/lna_feedback.spice does not hold one XQ3, *'XRB3': 29*}}

test attempts-1.5 {Q1 as two devices fails} -body {
    attempts [attempts_folder attempts_q1 [attempts_netlist -q1 2] $attemptsConfig]
} -result {1 {} {attempts.py: build/netlist/lna_feedback.spice does not hold Q1 as three Nx=10 devices}}

test attempts-1.6 {a configuration without the schematic line fails, naming it} -body {
    attempts [attempts_folder attempts_no_key [attempts_netlist] [string map {schematic layout} $attemptsConfig]]
} -result {1 {} {attempts.py: signoff/lna_feedback.toml has no line schematic = "build/netlist/lna_feedback.spice"}}

set written [attempts_folder attempts_written [attempts_netlist] $attemptsConfig]
set writtenRun [attempts $written]
set out [file join $written build mismatch]

test attempts-2.1 {the run names what it wrote} -body {
    set writtenRun
} -result {0 {attempts.py: wrote q3x2, q3x3, q1x6_q3x2 and attempts.toml in build/mismatch} {}}

# Two Q3 devices take twice the reference and half of RB3, so Q1 keeps its current.
test attempts-2.2 {q3x2: two Q3, XMPC doubled, RB3 in 15 parts from b3 to b3x} -body {
    set path [file join $out q3x2.spice]
    list [lines_like $path {^XQ3}] [lines_like $path {^XMPC}] [llength [lines_like $path {^XRB3_}]] \
        [lindex [lines_like $path {^XRB3_1 }] 0 1] [lrange [lindex [lines_like $path {^XRB3_15 }] 0] 1 2]
} -result {{{XQ3_1 b3 b3x GND GND npn13G2 Nx=1} {XQ3_2 b3 b3x GND GND npn13G2 Nx=1}} {{XMPC b3 nb vbias vbias sg13_hv_pmos w=400u l=1u ng=40 m=1}} 15 b3 {rb3_14 b3x}}

test attempts-2.3 {q3x3: three Q3, XMPC tripled, RB3 in 10 parts} -body {
    set path [file join $out q3x3.spice]
    list [llength [lines_like $path {^XQ3_}]] [lindex [lines_like $path {^XMPC}] 0 6] [lindex [lines_like $path {^XMPC}] 0 8] \
        [llength [lines_like $path {^XRB3_}]] [lrange [lindex [lines_like $path {^XRB3_10 }] 0] 1 2]
} -result {3 w=600u ng=60 10 {rb3_9 b3x}}

test attempts-2.4 {q1x6_q3x2: Q1 as six Nx=5 devices, with q3x2's Q3} -body {
    set path [file join $out q1x6_q3x2.spice]
    list [lines_like $path {^XQ1}] [llength [lines_like $path {^XQ3_}]]
} -result {{{XQ1_1 c1 b1 GND GND npn13G2 Nx=5} {XQ1_2 c1 b1 GND GND npn13G2 Nx=5} {XQ1_3 c1 b1 GND GND npn13G2 Nx=5} {XQ1_4 c1 b1 GND GND npn13G2 Nx=5} {XQ1_5 c1 b1 GND GND npn13G2 Nx=5} {XQ1_6 c1 b1 GND GND npn13G2 Nx=5}} 2}

test attempts-2.5 {attempts.toml takes the schematic from schem and drops the faults} -body {
    set text [read_text [file join $out attempts.toml]]
    list [string match {*schematic = "$schem"*} $text] [string match {*\[\[fault\]\]*} $text] \
        [lrange [split [string trim $text] \n] end-1 end]
} -result {1 0 {{[vars]} {schem = "build/netlist/lna_feedback.spice"}}}

test attempts-2.6 {attempts.toml keeps a spec that follows a fault} -body {
    string match {*name = "stability_sweep_end"*} [read_text [file join $out attempts.toml]]
} -result 1

file delete -force $folder
cleanupTests
