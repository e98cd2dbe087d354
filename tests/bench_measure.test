# Measurement logic of the bench decks on stand-in DUTs with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::spiceout

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set pi [expr {acos(-1.0)}]

proc case {name} {
    file join $::root tests cases benches $name
}

proc read_text {path} {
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

# deck with a stand-in

# The netlisted deck loses its own DUT and temperature, as in noise_method.test.
# The stand-in's parameters go in as .param lines, so a parameter the test forgets
# is an ngspice error rather than a silent default.
proc standin_deck {deckText standin params} {
    set kept {}
    set instances 0
    set inside 0
    set usesVdd 0
    set definesVdd 0
    set nodeset 0
    set number 0
    foreach line [split $deckText \n] {
        incr number
        set card [string tolower [string trim $line]]
        if {$inside} {
            if {[regexp {^\.ends\M} $card]} {
                set inside 0
            }
            continue
        }
        if {[regexp {^\.subckt\s+lna_feedback\M} $card]} {
            set inside 1
            continue
        }
        if {[regexp {^\.(include|inc|lib)\M.*lna_feedback} $card] || [regexp {^\.temp\M} $card]} {
            continue
        }

        # The deck's starting values name the block's nets, which a stand-in
        # does not have, and ngspice refuses a substituted value on a missing node.
        if {[regexp {^\.nodeset\M} $card]} {
            set nodeset 1
            continue
        }
        if {$nodeset && [string index $card 0] eq "+"} {
            continue
        }
        set nodeset 0
        if {[regexp {^\.options?\M.*\mtemp\s*=} $card]} {
            error "deck line $number sets its own temperature"
        }
        if {[regexp {^xdut\s+rfin\s+rfout\s+pd\s+vcc\s+gnd\s+lna_feedback(\s|$)} $card]} {
            incr instances
        }
        if {[string match "*\{vdd\}*" $card]} {
            set usesVdd 1
        }
        if {[regexp {^\.param\M.*\mvdd\s*=} $card]} {
            set definesVdd 1
        }
        lappend kept $line
    }
    if {$inside} {
        error "deck: .subckt lna_feedback has no .ends"
    }
    if {$instances != 1} {
        error "deck: expected one instance \"xdut RFIN RFOUT PD VCC GND lna_feedback\", found $instances"
    }

    set inserted [split [string trimright [read_text [case $standin]]] \n]
    dict for {name value} $params {
        lappend inserted [format ".param %s=%.12g" $name $value]
    }
    if {$usesVdd && !$definesVdd} {
        lappend inserted ".param vdd=1.5"
    }
    return [join [linsert $kept 1 {*}$inserted] \n]
}

proc bench_text {bench} {
    set path [file join $::root build benches $bench.spice]
    if {![file isfile $path]} {
        error "$path: no such file (run make netlist first)"
    }
    return [read_text $path]
}

proc run_ngspice {deckText names} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "$init: no such file"
    }

    # one run folder each, one thread
    set folder [exec mktemp -d -t pauro-bench.XXXXXX]
    file copy $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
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
    set figures [pauro::spiceout::figures $log $names]
    if {$status} {
        error "ngspice failed ($message), log in $log"
    }
    file delete -force $folder
    return $figures
}

proc measure {bench standin params names} {
    run_ngspice [standin_deck [bench_text $bench] $standin $params] $names
}

# figure checks

# The decks carry some figures between analyses as six-digit strings, so we allow
# a few parts per million.
proc near {figure hand {tolerance 2e-5}} {
    if {abs($figure - $hand) > $tolerance * max(abs($hand), 1e-3)} {
        error [format "%.7g where the hand value is %.7g" $figure $hand]
    }
    return ok
}

proc check_figures {figures hands {tolerance 2e-5}} {
    set report {}
    dict for {name hand} $hands {
        if {[catch {near [dict get $figures $name] $hand $tolerance} message]} {
            lappend report "$name: $message"
        }
    }
    if {[llength $report]} {
        error [join $report "; "]
    }
    return ok
}

# complex numbers as {re im}

proc c_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc c_sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc c_abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc c_parallel {args} {
    set sum {0.0 0.0}
    foreach z $args {
        set sum [c_add $sum [c_div {1.0 0.0} $z]]
    }
    c_div {1.0 0.0} $sum
}

proc reflection {z} {
    c_div [c_sub $z {50.0 0.0}] [c_add $z {50.0 0.0}]
}

# stability

# Each port is Rb in series with Ra shunted by two series RLC notches. At a notch
# frequency with a small notch resistor the port looks like Rb, so Rb = 10 ohm
# gives |S| = 40/60 and mu = 1.5, and Rb = 20 ohm gives mu = 7/3.
proc notch_capacitance {frequency inductance} {
    expr {1.0 / ((2.0 * $::pi * $frequency) ** 2 * $inductance)}
}

proc notch {frequency resistance {inductance 5e-9}} {
    list $resistance $inductance [notch_capacitance $frequency $inductance]
}

set noNotch {1e6 1e-9 1e-12}

proc port_impedance {frequency port} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set branches [list [list [dict get $port ra] 0.0]]
    foreach key {n1 n2} {
        lassign [dict get $port $key] r l c
        lappend branches [list $r [expr {$omega * $l - 1.0 / ($omega * $c)}]]
    }
    c_add [list [dict get $port rb] 0.0] [c_parallel {*}$branches]
}

proc port_mu {frequency port} {
    expr {1.0 / [c_abs [reflection [port_impedance $frequency $port]]]}
}

proc port {rb {n1 ""} {n2 ""}} {
    foreach key {n1 n2} {
        if {[set $key] eq ""} {
            set $key $::noNotch
        }
    }
    dict create rb $rb ra 60.0 n1 $n1 n2 $n2
}

proc port_params {prefix port} {
    set params [dict create ${prefix}_rb [dict get $port rb] ${prefix}_ra [dict get $port ra]]
    foreach key {n1 n2} index {1 2} {
        lassign [dict get $port $key] r l c
        dict set params ${prefix}_r$index $r
        dict set params ${prefix}_l$index $l
        dict set params ${prefix}_c$index $c
    }
    return $params
}

set stabilityNames {mu_min mu_min_ghz mu_prime_min mu_prime_min_ghz f_first_ghz f_last_ghz}

# mu follows the output port and mu' the input port
proc stability {input output} {
    set params [dict merge [port_params p1 $input] [port_params p2 $output]]
    measure stability stability_ports.spice $params $::stabilityNames
}

# last point of the 50 per decade sweep below 50 GHz
set lastSweepHz [expr {10.0 ** (8.0 + 134.0 / 50.0)}]

test stability-1.1 {a 1 GHz notch with Rb = 10 ohm gives mu = 1.5 by hand} -body {
    format %.4f [port_mu 1e9 [port 10.0 [notch 1e9 1e-3]]]
} -result 1.5001

test stability-1.2 {a 50 GHz notch is lower at 50 GHz than at the last sweep point} -body {
    set port [port 20.0 [notch 50e9 1e-3]]
    list [format %.4f [port_mu 50e9 $port]] [format %.4f [port_mu $lastSweepHz $port]]
} -result {2.3334 4.0794}

test stability-2.1 {mu least in the sweep, mu' least at the 50 GHz point} -body {
    set input [port 20.0 [notch 50e9 1e-3]]
    set output [port 10.0 [notch 1e9 1e-3]]
    check_figures [stability $input $output] [dict create \
        mu_min [port_mu 1e9 $output] mu_min_ghz 1.0 \
        mu_prime_min [port_mu 50e9 $input] mu_prime_min_ghz 50.0 \
        f_first_ghz 0.1 f_last_ghz 50.0]
} -result ok

test stability-2.2 {mu least at the 50 GHz point, mu' least in the sweep} -body {
    set input [port 10.0 [notch 1e9 1e-3]]
    set output [port 20.0 [notch 50e9 1e-3]]
    check_figures [stability $input $output] [dict create \
        mu_min [port_mu 50e9 $output] mu_min_ghz 50.0 \
        mu_prime_min [port_mu 1e9 $input] mu_prime_min_ghz 1.0 \
        f_first_ghz 0.1 f_last_ghz 50.0]
} -result ok

# Both notches on each port: the deeper one must win wherever it lies.
test stability-2.3 {with a dip in the sweep and at 50 GHz, the deeper one is taken} -body {
    set output [port 10.0 [notch 1e9 1e-3] [notch 50e9 15.0 0.5e-9]]
    set input [port 10.0 [notch 1e9 15.0] [notch 50e9 1e-3 0.5e-9]]
    set hands [dict create \
        mu_min [port_mu 1e9 $output] mu_min_ghz 1.0 \
        mu_prime_min [port_mu 50e9 $input] mu_prime_min_ghz 50.0]
    if {[port_mu 50e9 $output] < [dict get $hands mu_min] + 0.5
            || [port_mu 1e9 $input] < [dict get $hands mu_prime_min] + 0.5} {
        error "the stand-in's two dips are too close to tell apart"
    }
    check_figures [stability $input $output] $hands
} -result ok

test stability-2.4 {both least values inside the sweep, at 2.51 and 10 GHz} -body {
    set input [port 20.0 [notch 10e9 1e-3]]
    set output [port 10.0 [notch 2.51188643150958e9 1e-3]]
    check_figures [stability $input $output] [dict create \
        mu_min [port_mu 2.51188643150958e9 $output] mu_min_ghz 2.511886 \
        mu_prime_min [port_mu 10e9 $input] mu_prime_min_ghz 10.0]
} -result ok

# stability below 100 MHz

# The same ports with notches of 1 uH, so that each dip is sharp on the 20 per
# decade grid of the low sweep. The notches sit on grid points.
set lowNames {mu_low_min mu_prime_low_min f_mu_low_mhz}
set gridHz [lmap k {0 20 30 40} {expr {1e6 * 10.0 ** ($k / 20.0)}}]
lassign $gridHz oneMHz tenMHz lowDipHz hundredMHz

proc low_notch {frequency resistance} {
    notch $frequency $resistance 1e-6
}

# least mu of a port over the 41 points of the low sweep
proc grid_least {port} {
    tcl::mathfunc::min {*}[lmap k [lsearch -all [lrepeat 41 x] x] {
        port_mu [expr {1e6 * 10.0 ** ($k / 20.0)}] $port
    }]
}

proc stability_low {input output} {
    set params [dict merge [port_params p1 $input] [port_params p2 $output]]
    measure stability stability_ports.spice $params $::lowNames
}

test stability-3.1 {a 10 MHz notch with Rb = 10 ohm gives mu = 1.5, a shallow one 2.57} -body {
    lmap resistance {1e-3 15.0} {format %.4f [port_mu $tenMHz [port 10.0 [low_notch $tenMHz $resistance]]]}
} -result {1.5001 2.5714}

test stability-3.2 {the deeper dip at 10 MHz is taken over a shallower one at 31.6 MHz} -body {
    set output [port 10.0 [low_notch $tenMHz 1e-3] [low_notch $lowDipHz 15.0]]
    set input [port 20.0 [low_notch $lowDipHz 1e-3]]
    check_figures [stability_low $input $output] [dict create \
        mu_low_min [port_mu $tenMHz $output] f_mu_low_mhz 10.0 \
        mu_prime_low_min [port_mu $lowDipHz $input]]
} -result ok

test stability-3.3 {the deeper dip at 31.6 MHz is taken over a shallower one at 10 MHz} -body {
    set output [port 10.0 [low_notch $tenMHz 15.0] [low_notch $lowDipHz 1e-3]]
    set input [port 20.0 [low_notch $tenMHz 1e-3]]
    check_figures [stability_low $input $output] [dict create \
        mu_low_min [port_mu $lowDipHz $output] f_mu_low_mhz [expr {$lowDipHz / 1e6}] \
        mu_prime_low_min [port_mu $tenMHz $input]]
} -result ok

test stability-3.4 {dips at 100 MHz and at 1 MHz, the ends of the low sweep} -body {
    set output [port 10.0 [low_notch $hundredMHz 1e-3]]
    set input [port 20.0 [low_notch $oneMHz 1e-3]]
    check_figures [stability_low $input $output] [dict create \
        mu_low_min [port_mu $hundredMHz $output] f_mu_low_mhz 100.0 \
        mu_prime_low_min [port_mu $oneMHz $input]]
} -result ok

# The low sweep must leave the figures of the main sweep as they were.
test stability-3.5 {a dip at 1 GHz still gives the main figures with the low sweep after them} -body {
    set input [port 20.0 [notch 50e9 1e-3]]
    set output [port 10.0 [notch 1e9 1e-3]]
    set params [dict merge [port_params p1 $input] [port_params p2 $output]]
    check_figures [measure stability stability_ports.spice $params [concat $stabilityNames $lowNames]] \
        [dict create mu_min [port_mu 1e9 $output] mu_min_ghz 1.0 \
            mu_prime_min [port_mu 50e9 $input] mu_prime_min_ghz 50.0 \
            mu_low_min [grid_least $output] mu_prime_low_min [grid_least $input]]
} -result ok

# sparam

# Each port is Ra shunted by a series RLC notch. Notches below the band make the
# input and output return losses fall and the gain rise across it, notches above
# the band the reverse. S follows from the Y matrix with y = 50 Y.
proc shunt_admittance {frequency ra r l c} {
    set omega [expr {2.0 * $::pi * $frequency}]
    c_add [list [expr {1.0 / $ra}] 0.0] [c_div {1.0 0.0} [list $r [expr {$omega * $l - 1.0 / ($omega * $c)}]]]
}

proc sparams_db {frequency params} {
    dict with params {}
    set one {1.0 0.0}
    set y11 [c_mul {50.0 0.0} [shunt_admittance $frequency $p1_ra $p1_r $p1_l $p1_c]]
    set y22 [c_mul {50.0 0.0} [shunt_admittance $frequency $p2_ra $p2_r $p2_l $p2_c]]
    set y21 [list [expr {50.0 * $g21}] 0.0]
    set y12 [list [expr {50.0 * $g12}] 0.0]
    set loop [c_mul $y12 $y21]
    set determinant [c_sub [c_mul [c_add $one $y11] [c_add $one $y22]] $loop]
    set s(11) [c_div [c_add [c_mul [c_sub $one $y11] [c_add $one $y22]] $loop] $determinant]
    set s(22) [c_div [c_add [c_mul [c_add $one $y11] [c_sub $one $y22]] $loop] $determinant]
    set s(21) [c_div [c_mul {-2.0 0.0} $y21] $determinant]
    set s(12) [c_div [c_mul {-2.0 0.0} $y12] $determinant]
    set result {}
    foreach key {11 21 12 22} {
        dict set result s$key [expr {20.0 * log10([c_abs $s($key)])}]
    }
    return $result
}

proc sparam_standin {inputNotchHz outputNotchHz} {
    dict create \
        p1_ra 80.0 p1_r 30.0 p1_l 5e-9 p1_c [notch_capacitance $inputNotchHz 5e-9] \
        p2_ra 120.0 p2_r 40.0 p2_l 5e-9 p2_c [notch_capacitance $outputNotchHz 5e-9] \
        g21 -0.08 g12 0.003
}

proc band_table {params} {
    lmap frequency {2.4e9 2.44e9 2.4835e9} {
        lmap {name value} [sparams_db $frequency $params] {format %.3f $value}
    }
}

set below [sparam_standin 2.2e9 2.25e9]
set above [sparam_standin 2.7e9 2.65e9]
set sparamNames {s11_max_db s21_db s21_min_db s12_max_db s22_max_db}

test sparam-1.1 {notches below the band: S11 and S22 fall, S21 and S12 rise} -body {
    band_table $below
} -result {{-7.527 -0.761 -29.280 -10.592} {-7.620 -0.506 -29.025 -10.635} {-7.736 -0.201 -28.720 -10.691}}

test sparam-1.2 {notches above the band: S11 and S22 rise, S21 and S12 fall} -body {
    band_table $above
} -result {{-7.909 0.199 -28.321 -10.758} {-7.754 -0.176 -28.696 -10.686} {-7.612 -0.542 -29.062 -10.622}}

test sparam-1.3 {2.44 GHz differs from its neighbours by more than the tolerance} -body {
    lmap frequency {2.4395e9 2.4405e9} {
        format %.4f [expr {[dict get [sparams_db $frequency $below] s21] - [dict get [sparams_db 2.44e9 $below] s21]}]
    }
} -result {-0.0034 0.0034}

test sparam-2.1 {notches below the band: greatest and least at the band edges, S21 at 2.44 GHz} -body {
    set first [sparams_db 2.4e9 $below]
    set last [sparams_db 2.4835e9 $below]
    check_figures [measure sparam sparam_ports.spice $below $sparamNames] [dict create \
        s11_max_db [dict get $first s11] s21_db [dict get [sparams_db 2.44e9 $below] s21] \
        s21_min_db [dict get $first s21] s12_max_db [dict get $last s12] \
        s22_max_db [dict get $first s22]]
} -result ok

test sparam-2.2 {notches above the band: greatest and least at the other band edges} -body {
    set first [sparams_db 2.4e9 $above]
    set last [sparams_db 2.4835e9 $above]
    check_figures [measure sparam sparam_ports.spice $above $sparamNames] [dict create \
        s11_max_db [dict get $last s11] s21_db [dict get [sparams_db 2.44e9 $above] s21] \
        s21_min_db [dict get $last s21] s12_max_db [dict get $first s12] \
        s22_max_db [dict get $last s22]]
} -result ok

# A deep output notch at 2.44 GHz puts the least gain at the band centre, where
# S21 and its least value must agree. The input notch is taken out, or its slope
# would move the dip off the centre point.
test sparam-2.3 {a gain dip at 2.44 GHz is both s21_db and s21_min_db} -body {
    set params [sparam_standin 2.2e9 2.44e9]
    dict set params p2_r 2.0
    dict set params p1_r 1e6
    set centre [dict get [sparams_db 2.44e9 $params] s21]
    foreach frequency {2.4395e9 2.4405e9 2.4e9 2.4835e9} {
        if {[dict get [sparams_db $frequency $params] s21] <= $centre} {
            error "the stand-in's gain dip is not at 2.44 GHz"
        }
    }
    check_figures [measure sparam sparam_ports.spice $params $sparamNames] \
        [dict create s21_db $centre s21_min_db $centre]
} -result ok

# output impedance

# The stability stand-in is unilateral, so RFOUT sees its output port alone,
# whatever terminates RFIN. A notch below 2.44 GHz leaves the port inductive
# there, one above it capacitive.
set zoutNames {zout_re_ohm zout_im_ohm}

proc zout {output} {
    set params [dict merge [port_params p1 [port 20.0]] [port_params p2 $output]]
    measure sparam zout_ports.spice $params $::zoutNames
}

test zout-1.1 {hand values of the two output ports at 2.44 GHz} -body {
    lmap {hz rb} {2.0e9 10.0 3.0e9 30.0} {
        lmap part [port_impedance 2.44e9 [port $rb [notch $hz 5.0]]] {format %.3f $part}
    }
} -result {{21.829 18.641} {49.400 -24.499}}

test zout-1.2 {2.44 GHz differs from its neighbours by more than the tolerance} -body {
    set centre [port_impedance 2.44e9 [port 10.0 [notch 2.0e9 5.0]]]
    lmap frequency {2.4395e9 2.4405e9} {
        format %.1e [expr {[c_abs [c_sub [port_impedance $frequency [port 10.0 [notch 2.0e9 5.0]]] $centre]] / [c_abs $centre]}]
    }
} -result {6.8e-04 6.8e-04}

test zout-2.1 {an inductive output port} -body {
    set output [port 10.0 [notch 2.0e9 5.0]]
    lassign [port_impedance 2.44e9 $output] re im
    check_figures [zout $output] [dict create zout_re_ohm $re zout_im_ohm $im]
} -result ok

test zout-2.2 {a capacitive output port with a larger series resistor} -body {
    set output [port 30.0 [notch 3.0e9 5.0]]
    lassign [port_impedance 2.44e9 $output] re im
    check_figures [zout $output] [dict create zout_re_ohm $re zout_im_ohm $im]
} -result ok

# supply

# The ideal npn13G2 has Ic = 100 Ib. With base currents of 100, 200 and 300 uA in
# Q1 and 10 uA in Q3, Q1 carries 60 mA and the reference current is
# 1 mA + 10 uA + 600 uA = 1.61 mA, so the ratio is 60 / (30 * 1.61) = 1.242236.
# The operating point holds the base currents to some 50 pA, so we allow 1e-4 on
# the ratio; leaving out a base current moves it by 0.6 % or more.
set supplyNames {idd_ma idd_pd_ua lv_vmax}
set mirrorNames {mirror_ratio}

proc supply_standin {overrides} {
    dict merge [dict create \
        r_on 1500.0 r_leak 3e6 \
        ib1a 100e-6 ib1b 200e-6 ib1c 300e-6 ib3 10e-6 \
        e2_on 0.5 gf_on 0.4 e2_pd 0.2 gf_pd 0.1] $overrides
}

# enabled and power-down values of e2 and gf
proc lv_largest {e2 gf} {
    tcl::mathfunc::max [expr {abs($e2)}] [expr {abs($gf)}] [expr {abs($e2 - $gf)}]
}

test supply-1.1 {1.5 V over 1.5 kohm and 3 Mohm, and over 3 Mohm alone in power-down} -body {
    check_figures [measure supply supply_ideal.spice [supply_standin {}] $supplyNames] \
        [dict create idd_ma 1.0005 idd_pd_ua 0.5] 1e-4
    check_figures [measure mirror supply_ideal.spice [supply_standin {}] $mirrorNames] \
        [dict create mirror_ratio [expr {60.0 / (30.0 * 1.61)}]] 1e-4
} -result ok

test supply-1.2 {a larger load and leak, and unequal base currents the other way round} -body {
    set params [supply_standin {r_on 500.0 r_leak 1e6 ib1a 300e-6 ib1b 50e-6 ib1c 150e-6 ib3 20e-6}]
    # Q1 carries 50 mA; the reference is 2 mA + 20 uA + 500 uA
    check_figures [measure supply supply_ideal.spice $params $supplyNames] \
        [dict create idd_ma 3.0015 idd_pd_ua 1.5] 1e-4
    check_figures [measure mirror supply_ideal.spice $params $mirrorNames] \
        [dict create mirror_ratio [expr {50.0 / (30.0 * 2.52)}]] 1e-4
} -result ok

set lvCases {
    {drain, enabled} 1.25 0.5 0.2 0.1
    {negative drain, power-down} 0.9 0.8 -1.2 -0.5
    {gate, power-down} 0.3 0.4 0.3 1.15
    {negative gate, enabled} -0.4 -1.1 0.1 0.2
    {drain to gate, enabled} 0.7 -0.6 0.2 0.1
    {drain to gate, power-down} 0.5 0.3 -0.65 0.6
}
set number 0
foreach {label e2On gfOn e2Pd gfPd} $lvCases {
    incr number
    test supply-2.$number "lv_vmax is held by the $label" -body {
        set params [supply_standin [dict create e2_on $e2On gf_on $gfOn e2_pd $e2Pd gf_pd $gfPd]]
        set hand [expr {max([lv_largest $e2On $gfOn], [lv_largest $e2Pd $gfPd])}]
        list [check_figures [measure supply supply_ideal.spice $params $supplyNames] [dict create lv_vmax $hand]] $hand
    } -result [list ok [expr {max([lv_largest $e2On $gfOn], [lv_largest $e2Pd $gfPd])}]]
}

# The enabled value reaches the power-down analysis as a six-digit string, so
# 1.3200049 V comes out as 1.32 V and passes a 1.32 V limit.
test supply-3.1 {an enabled value just above 1.32 V stays above 1.32 V} -body {
    set params [supply_standin {e2_on 1.3200049 gf_on 0.0 e2_pd 0.0 gf_pd 0.0}]
    set figure [dict get [measure supply supply_ideal.spice $params $supplyNames] lv_vmax]
    expr {$figure > 1.32 ? "above" : "$figure"}
} -result above

# startup_full

# The stand-in draws V(VCC) / 1.5 kohm, 1 mA at the operating point, plus terms
# switched off by default. Device and sg13_lv node voltages are sums of a VCC
# term, a PD term, a term for ramp10m alone (the only case past 100 us) and a PD
# term that only pdramp10u sees (PD high after 10 us).
set startupNames {vce_max lv_vmax settle_us settled_ratio_min}
set iop 1e-3

# Stand-in parameters: the given ones, every node term off, and each npn13G2
# collector following VCC.
proc standin_params {params terms overrides} {
    foreach node {q1 q2 q3 qa qb qs e2 gf} {
        foreach term $terms {
            dict set params ${node}_$term 0.0
        }
    }
    foreach node {q1 q2 q3 qa qb qs} {
        dict set params ${node}_vcc 1.0
    }
    dict merge $params $overrides
}

proc startup_standin {overrides} {
    standin_params {r0 1500.0 tau_pd 0.1e-6 tau_vcc 0.3e-6 tau_dc 1e-3 g_pd 0.0 g_ramp 0.0
        i_late 0.0 i_mid 0.0} {vcc pd late mid dc} $overrides
}

proc startup_full {overrides} {
    measure startup_full startup_ideal.spice [startup_standin $overrides] $::startupNames
}

set deviceCases {
    q1 {q1_late 0.61} 1.61
    q2 {q2_mid 0.62 e2_vcc 0.3} 1.62
    q3 {q3_pd 0.63} 1.63
    qa {qa_vcc 1.64} 1.64
    qb {qb_late 0.65} 1.65
    qs {qs_mid 0.66} 1.66
}
# The slow PD term reaches 1.5 % at most in a transient, so only the power-down
# operating point sees it in full.
lappend deviceCases q1 {q1_dc 0.67} 1.67
set number 0
foreach {device overrides hand} $deviceCases {
    incr number
    test startup_full-1.$number "vce_max is held by $device, [lindex [split [lindex $overrides 0] _] 1] term" -body {
        check_figures [startup_full $overrides] [dict create vce_max $hand]
    } -result ok
}

set lvCases {
    {negative drain in ramp10m} {e2_late -1.25 gf_vcc -0.3} 1.25
    {negative gate in pdramp10u} {gf_mid -1.15 e2_vcc -0.4} 1.15
    {drain to gate in the PD cases} {e2_pd 0.7 gf_pd -0.65} 1.35
    {drain in the power-down operating point} {e2_dc 1.2} 1.2
}
set number 0
foreach {label overrides hand} $lvCases {
    incr number
    test startup_full-2.$number "lv_vmax is held by the $label" -body {
        check_figures [startup_full $overrides] [dict create lv_vmax $hand]
    } -result ok
}

# After PD has been high for many time constants and falls in 1 ns, the lagged
# PD term leaves tau ln(10 (tau / 1 ns) (exp(1 ns / tau) - 1)) after the edge
# ends, 0.2308 us for tau = 0.1 us with a 10 % step. The deck takes the last
# sample outside the band, so we allow one time step of the PD cases, 10 ns.
proc lag_settle_us {tau ratio edge} {
    expr {$tau * log($ratio * ($tau / $edge) * (exp($edge / $tau) - 1.0)) * 1e6}
}

test startup_full-3.1 {settle_us after PD release through a 0.1 us lag} -body {
    set hand [lag_settle_us 0.1e-6 10.0 1e-9]
    list [format %.4f $hand] \
        [check_figures [startup_full [dict create g_pd [expr {0.1 * $iop / 1.5}]]] [dict create settle_us $hand] 0.044]
} -result {0.2308 ok}

# At the end of the 10 ms ramp the lagged VCC trails by slope * tau, so with
# g_ramp = 0.1 iop / (slope tau) the term leaves the band tau ln 10 = 0.691 us
# later. The deck reads the last sample outside the band, and this case runs
# with steps of up to 0.5 us.
# The deck counts to the first step back inside the band, so it may read up to
# one step (0.5 us on the 10 ms ramp) late, never early.
test startup_full-3.2 {settle_us after the 10 ms ramp through a 0.3 us lag} -body {
    set slope [expr {1.5 / 10e-3}]
    set hand [expr {0.3 * log(10.0)}]
    set figures [startup_full [dict create g_ramp [expr {0.1 * $iop / ($slope * 0.3e-6)}]]]
    set settle [dict get $figures settle_us]
    if {$settle < $hand - 0.005 || $settle > $hand + 0.5} {
        error "settle_us: $settle where the hand value is $hand and one step is 0.5 us"
    }
    return ok
} -result ok

# ramp10m draws i_late more after 100 us and ends at 10.005 ms, 5 us after its
# event: outside the 1 % band it settles at 5 us, inside at 0.
set number 0
foreach {label offset settle ratio} {
    {1.005 % high, outside} 0.01005 5.0 1.0
    {0.995 % high, inside} 0.00995 0.0 1.0
    {1.005 % low, outside} -0.01005 5.0 0.98995
    {0.995 % low, inside} -0.00995 0.0 0.99005
} {
    incr number
    test startup_full-4.$number "a current $label the band after the event" -body {
        check_figures [startup_full [dict create i_late [expr {$offset * $iop}]]] \
            [dict create settle_us $settle settled_ratio_min $ratio]
    } -result ok
}

# i_mid flows after 10 us in ramp10u, pdramp10u and ramp10m, i_late after 100 us
# in ramp10m; ramp10u then ends 10 us after its event.
test startup_full-5.1 {settled_ratio_min is held by ramp10m alone} -body {
    check_figures [startup_full [dict create i_late [expr {-0.07 * $iop}]]] \
        [dict create settle_us 5.0 settled_ratio_min 0.93]
} -result ok

test startup_full-5.2 {settled_ratio_min is held by ramp10u and pdramp10u, not ramp10m} -body {
    check_figures [startup_full [dict create i_mid [expr {-0.05 * $iop}] i_late [expr {0.03 * $iop}]]] \
        [dict create settle_us 10.0 settled_ratio_min 0.95]
} -result ok

# The running extremes are kept between cases as six-digit strings.
test startup_full-5.3 {a ratio just below 0.95 stays below 0.95} -body {
    set figure [dict get [startup_full [dict create i_late [expr {-0.0500004 * $iop}]]] settled_ratio_min]
    expr {$figure < 0.95 ? "below" : "$figure"}
} -result below

# startup, short form

# The same stand-in terms, with two case markers of the short form: PD high
# after 10 us (pdramp10u alone), and a window on VCC near vdd / 2 after 20 us,
# which only the 100 us ramp reaches.
proc startup_short_standin {overrides} {
    standin_params {r0 1500.0 tau_pd 0.1e-6 tau_dc 1e-3 g_pd 0.0 i_mid 0.0} \
        {vcc pd mid dc slow} $overrides
}

proc startup {overrides} {
    measure startup startup_short_ideal.spice [startup_short_standin $overrides] $::startupNames
}

# The 100 us ramp runs with steps of at most 0.25 us, so it passes within
# 0.125 us of halfway, where the window is 1 to within 1e-5. The window is a
# behavioural source fed by VCC, and Newton leaves its node up to 2.5e-5 above
# 1 there, so the cases of the slow term allow 5e-5.
set deviceCases {
    q1 {q1_vcc 0.0 q1_slow 1.61} 1.61 5e-5
    q2 {q2_mid 0.62 e2_vcc 0.3} 1.62 2e-5
    q3 {q3_pd 0.63} 1.63 2e-5
    qa {qa_vcc 1.64} 1.64 2e-5
    qb {qb_vcc 0.0 qb_slow 1.65} 1.65 5e-5
    qs {qs_mid 0.66} 1.66 2e-5
    q1 {q1_dc 0.67} 1.67 2e-5
}
set number 0
foreach {device overrides hand tolerance} $deviceCases {
    incr number
    test startup-1.$number "short form: vce_max is held by $device, [lindex [split [lindex $overrides end-1] _] 1] term" -body {
        check_figures [startup $overrides] [dict create vce_max $hand] $tolerance
    } -result ok
}

set lvCases {
    {negative drain halfway up the 100 us ramp} {e2_slow -1.25 gf_vcc -0.3} 1.25 5e-5
    {negative gate in pdramp10u} {gf_mid -1.15 e2_vcc -0.4} 1.15 2e-5
    {drain to gate in the PD cases} {e2_pd 0.7 gf_pd -0.65} 1.35 2e-5
    {drain in the power-down operating point} {e2_dc 1.2} 1.2 2e-5
}
set number 0
foreach {label overrides hand tolerance} $lvCases {
    incr number
    test startup-2.$number "short form: lv_vmax is held by the $label" -body {
        check_figures [startup $overrides] [dict create lv_vmax $hand] $tolerance
    } -result ok
}

# The hand value of startup_full-3.1; the PD cases here run with steps of 5 ns.
test startup-3.1 {short form: settle_us after PD release through a 0.1 us lag} -body {
    set hand [lag_settle_us 0.1e-6 10.0 1e-9]
    list [format %.4f $hand] \
        [check_figures [startup [dict create g_pd [expr {0.1 * $iop / 1.5}]]] [dict create settle_us $hand] 0.022]
} -result {0.2308 ok}

# i_mid flows after 10 us, in ramp10u (event 10 us, end 11.5 us), pdramp10u
# (event 11.003 us, end 12.5 us) and the windows of the last two dips (events
# 9.702 and 12.402 us, ends 11.2 and 13.9 us): outside the band it never
# settles, so settle_us reads the longest of those windows, 1.5 us; inside, 0.
set number 0
foreach {label offset settle ratio} {
    {1.005 % high, outside} 0.01005 1.5 1.0
    {0.995 % high, inside} 0.00995 0.0 1.0
    {1.005 % low, outside} -0.01005 1.5 0.98995
    {0.995 % low, inside} -0.00995 0.0 0.99005
} {
    incr number
    test startup-4.$number "short form: a current $label the band after the event" -body {
        check_figures [startup [dict create i_mid [expr {$offset * $iop}]]] \
            [dict create settle_us $settle settled_ratio_min $ratio]
    } -result ok
}

test startup-5.1 {short form: a ratio just below 0.95 stays below 0.95} -body {
    set figure [dict get [startup [dict create i_mid [expr {-0.0500004 * $iop}]]] settled_ratio_min]
    expr {$figure < 0.95 ? "below" : "$figure"}
} -result below

# linearity

# A stand-in near the -5 dBm row compresses by 1 dB near -15 dBm, above the
# last level of the single tone, so those cases leave p1db_dbm out.
set iip3Names {iip3_lower_dbm iip3_upper_dbm iip3_dbm}

# The stand-ins' output is a1 x + a3 x^3 of the voltage x at RFIN, through
# 50 ohm into the 50 ohm load, and in linearity_delay.spice also b3 xd^3 of its
# copy xd delayed by tau. With a tone of available power P (dBm) each, x has
# the amplitude A, A^2 = 0.1 * 10^(P / 10) V^2. Two tones give a1 A + 9/4 A^3
# (a3 + b3 exp(-j w1 tau)) at w1 and 3/4 A^3 (a3 + b3 exp(-j (2 w1 - w2) tau))
# at 2 w1 - w2, and the same with w1 and w2 swapped on the upper side. With
# tau = 2.08 ns the b3 term turns by about half a turn more at 2.56 GHz than
# at 2.32 GHz, so it adds on one side and takes away on the other. The line
# breaks the 10 ps steps, which costs some 0.3 dB on an IM3 80 dB down, so only
# the cases that need the delay use it.
set linearityNames {iip3_lower_dbm iip3_upper_dbm iip3_dbm gain_db p1db_dbm}

proc amplitude_squared {dbm} {
    expr {0.1 * 10.0 ** ($dbm / 10.0)}
}

# a3 + b3 exp(-j w tau)
proc cubic_term {params frequency} {
    if {![dict exists $params b3]} {
        return [list [dict get $params a3] 0.0]
    }
    set angle [expr {-2.0 * $::pi * $frequency * [dict get $params delay]}]
    set b3 [dict get $params b3]
    list [expr {[dict get $params a3] + $b3 * cos($angle)}] [expr {$b3 * sin($angle)}]
}

proc iip3_hand {params {level -45.0}} {
    set square [amplitude_squared $level]
    set result {}
    foreach side {lower upper} tone {2.40e9 2.48e9} product {2.32e9 2.56e9} {
        set fundamental [c_abs [c_add [list [dict get $params a1] 0.0] \
            [c_mul [list [expr {2.25 * $square}] 0.0] [cubic_term $params $tone]]]]
        set im3 [expr {0.75 * $square * [c_abs [cubic_term $params $product]]}]
        dict set result iip3_${side}_dbm [expr {$level + 10.0 * log10($fundamental / $im3)}]
    }
    dict set result iip3_dbm [tcl::mathfunc::min {*}[dict values $result]]
    return $result
}

# Without the delayed term the gain ratio against the first level, -50 dBm,
# is linear in input power, so the bench's interpolation gives the exact point.
proc p1db_hand {params {reference -50.0}} {
    set c [expr {0.75 * abs([dict get $params a3]) / [dict get $params a1]}]
    set limit [expr {10.0 ** (-1.0 / 20.0)}]
    set square [expr {(1.0 - $limit * (1.0 - $c * [amplitude_squared $reference])) / $c}]
    expr {10.0 * log10($square / 0.1)}
}

# 2 V(RFOUT) over the source voltage, which is a1 / 2 less the compression
proc gain_hand {params} {
    set c [expr {0.75 * abs([dict get $params a3]) / [dict get $params a1]}]
    expr {20.0 * log10([dict get $params a1] / 2.0 * (1.0 - $c * [amplitude_squared -50.0]))}
}

# a3 for an IIP3 of target dBm at -45 dBm a tone, without the delayed term
proc cubic_for {target {a1 10.0}} {
    set ratio [expr {10.0 ** (($target + 45.0) / 10.0)}]
    dict create a1 $a1 a3 [expr {-$a1 / (0.75 * $ratio + 2.25) / [amplitude_squared -45.0]}]
}

proc linearity {params {names ""}} {
    if {$names eq ""} {
        set names $::linearityNames
    }
    set standin [expr {[dict exists $params b3] ? "linearity_delay.spice" : "linearity_cubic.spice"}]
    measure linearity $standin $params $names
}

# The linearized samples sit between the simulated ones, which lowers every
# amplitude by 0.02 dB at 10 ps steps, so 0.05 dB is allowed on dBm figures.
proc near_db {figures hands {tolerance 0.05}} {
    set report {}
    dict for {name hand} $hands {
        set figure [dict get $figures $name]
        if {abs($figure - $hand) > $tolerance} {
            lappend report [format "%s: %.4f where the hand value is %.4f" $name $figure $hand]
        }
    }
    if {[llength $report]} {
        error [join $report "; "]
    }
    return ok
}

test linearity-1.1 {the hand IIP3 of cubic_for is its target} -body {
    format %.6f [dict get [iip3_hand [cubic_for -22.0]] iip3_dbm]
} -result -22.000000

# The textbook figures of a cubic, both against small signals: A^2 = 4/3 a1 /
# |a3| at the intercept and 0.145 a1 / |a3| at the 1 dB point, 9.64 dB apart.
# The bench's reference level of -50 dBm raises the 1 dB point by 0.06 dB here.
test linearity-1.2 {the hand P1dB of a cubic lies 9.64 dB below its small-signal IIP3} -body {
    set params [cubic_for -22.0]
    set intercept [expr {10.0 * log10(4.0 / 3.0 * [dict get $params a1] / abs([dict get $params a3]) / 0.1)}]
    list [format %.2f [expr {[p1db_hand $params -400.0] - $intercept}]] \
        [format %.2f [expr {[p1db_hand $params] - [p1db_hand $params -400.0]}]]
} -result {-9.64 0.06}

test linearity-2.1 {IIP3 near -22 dBm and P1dB near -32 dBm, without the delayed term} -body {
    set params [cubic_for -22.0]
    near_db [linearity $params] [dict merge [iip3_hand $params] \
        [dict create gain_db [gain_hand $params] p1db_dbm [p1db_hand $params]]]
} -result ok

# The delayed term adds to the IM3 on one side and takes from it on the
# other, by the sign of b3.
foreach {number b3 side} {2 0.5 lower 3 -0.5 upper} {
    test linearity-2.$number "b3 = $b3 a3: the $side side holds iip3_dbm" -body {
        set params [cubic_for -22.0]
        dict set params b3 [expr {$b3 * [dict get $params a3]}]
        dict set params delay 2.08e-9
        set hands [iip3_hand $params]
        set other [expr {$side eq "upper" ? "lower" : "upper"}]
        if {[dict get $hands iip3_${other}_dbm] < [dict get $hands iip3_dbm] + 1.0} {
            error "the two sides are too close to tell apart"
        }
        set figures [linearity $params $iip3Names]
        list [near_db $figures $hands] \
            [expr {[dict get $figures iip3_dbm] == [dict get $figures iip3_${side}_dbm]}]
    } -result {ok 1}
}

test linearity-3.1 {an IIP3 0.1 dB below the -5 dBm row reads below it} -body {
    set params [cubic_for -5.1]
    set figure [dict get [linearity $params $iip3Names] iip3_dbm]
    list [near_db [dict create iip3_dbm $figure] [dict create iip3_dbm -5.1]] [expr {$figure < -5.0}]
} -result {ok 1}

test linearity-3.2 {an IIP3 0.1 dB above the -5 dBm row reads above it} -body {
    set params [cubic_for -4.9]
    set figure [dict get [linearity $params $iip3Names] iip3_dbm]
    list [near_db [dict create iip3_dbm $figure] [dict create iip3_dbm -4.9]] [expr {$figure > -5.0}]
} -result {ok 1}

# With an IIP3 of -30 dBm the gain falls by 1 dB before -36 dBm, so the
# interpolation runs from the first level.
test linearity-4.1 {a 1 dB point between the first level and the second} -body {
    set params [cubic_for -30.0]
    set hand [p1db_hand $params]
    if {$hand > -36.0 || $hand < -50.0} {
        error "the hand P1dB $hand dBm is not between -50 and -36 dBm"
    }
    near_db [linearity $params] [dict create p1db_dbm $hand]
} -result ok

# pd_threshold

# The stand-in's supply current is i_on times a tanh step in PD over VCC, half
# on exactly at th_up while PD rises and at th_down while it falls, passed
# through a lag of tau, plus two flat steps of relative size step1 and step2.
# Each threshold must come back within 5 mV at VCC 1.5 V.
set pdNames {threshold_rise threshold_fall idd_ratio_worst}
set pdTolerance [expr {5e-3 / 1.5}]

proc pd_standin {overrides} {
    dict merge [dict create \
        i_on 3e-3 th_up 0.48 th_down 0.46 width 0.01 tau 1e-9 \
        step1 0.0 from1 0.05 to1 0.1 step2 0.0 from2 0.15 to2 0.2] $overrides
}

proc pd_measure {overrides} {
    measure pd_threshold pd_threshold_ideal.spice [pd_standin $overrides] $::pdNames
}

proc pd_thresholds {figures rise fall} {
    set report {}
    foreach name {threshold_rise threshold_fall} hand [list $rise $fall] {
        set figure [dict get $figures $name]
        if {abs($figure - $hand) > $::pdTolerance} {
            lappend report [format "%s: %.5f where the stand-in switches at %.5f" $name $figure $hand]
        }
    }
    if {[llength $report]} {
        error [join $report "; "]
    }
    return ok
}

test pd-1.1 {switching at 0.48 VCC up and 0.46 VCC down, a flat current below} -body {
    set figures [pd_measure {}]
    list [pd_thresholds $figures 0.48 0.46] [check_figures $figures {idd_ratio_worst 1.0} 1e-6]
} -result {ok ok}

test pd-1.2 {hysteresis the other way round, 0.44 VCC up and 0.52 VCC down} -body {
    pd_thresholds [pd_measure {th_up 0.44 th_down 0.52}] 0.44 0.52
} -result ok

test pd-1.3 {one threshold both ways at 0.5 VCC} -body {
    pd_thresholds [pd_measure {th_up 0.5 th_down 0.5}] 0.5 0.5
} -result ok

# A 0.4 us lag, about the block's own when it turns back on, delays each
# crossing by 0.001 VCC on the 400 us ramps.
test pd-1.4 {a 0.4 us lag in the current moves neither threshold by 5 mV} -body {
    pd_thresholds [pd_measure {tau 0.4e-6}] 0.48 0.46
} -result ok

set number 0
foreach {label up down name side} {
    {0.298 VCC up} 0.298 0.46 threshold_rise below
    {0.298 VCC down} 0.48 0.298 threshold_fall below
    {0.702 VCC up} 0.702 0.46 threshold_rise above
    {0.702 VCC down} 0.48 0.702 threshold_fall above
} {
    incr number
    test pd-2.$number "a threshold just past its limit, $label" -body {
        set figure [dict get [pd_measure [dict create th_up $up th_down $down]] $name]
        if {$side eq "below"} {
            expr {$figure < 0.3 ? "below" : $figure}
        } else {
            expr {$figure > 0.7 ? "above" : $figure}
        }
    } -result $side
}

set number 0
foreach {label overrides hand} {
    {a 1.2 % sag at 0.25 VCC} {step1 -0.012 from1 0.22 to1 0.27} 0.988
    {a sag of 0.8 % and a rise of 0.6 %, the sag the larger} {step1 -0.008 step2 0.006} 0.992
    {a sag of 0.6 % and a rise of 0.8 %, the rise the larger} {step1 -0.006 step2 0.008} 1.008
    {a sag of 1.02 %, just past 0.99} {step1 -0.0102} 0.9898
    {a rise of 1.02 %, just past 1.01} {step2 0.0102} 1.0102
    {a 2 % sag across 0.3 VCC, which still counts} {step1 -0.02 from1 0.29 to1 0.31} 0.98
    {a 5 % rise from 0.33 VCC, which does not} {step2 0.05 from2 0.33 to2 0.38} 1.0
} {
    incr number
    test pd-3.$number "idd_ratio_worst with $label" -body {
        check_figures [pd_measure $overrides] [dict create idd_ratio_worst $hand] 1e-5
    } -result ok
}

# missing and garbled input

# A failed run leaves its folder for reading; these runs fail on purpose, so we
# remove it and pass the error on.
proc failing {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[regexp {(/\S*/pauro-bench\.[A-Za-z0-9]+)/run\.log} $message -> folder]} {
            file delete -force $folder
        }
    }
    return -options $options $message
}

test input-1.1 {a stand-in without a node the deck probes fails the run} -body {failing {
    measure supply supply_no_gate.spice [supply_standin {}] $supplyNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error: Error: RHS "abs(v(xdut.gf))" invalid}

test input-1.2 {an operating point that cannot be solved fails the run} -body {failing {
    measure supply supply_singular.spice [supply_standin {}] $supplyNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*}

test input-1.3 {a stand-in parameter left out fails the run} -body {failing {
    measure supply supply_ideal.spice [dict remove [supply_standin {}] r_on] $supplyNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error: Undefined parameter \[r_on\]}

test input-1.4 {a pd_threshold stand-in that cannot be solved fails the run} -body {failing {
    measure pd_threshold pd_threshold_singular.spice [pd_standin {}] $pdNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*}

test input-1.5 {a current that never crosses half fails the run} -body {failing {
    pd_measure {th_up 1.2 th_down 1.2}
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*_cross*}

test input-2.3 {a pd_threshold run that stops before the end of its ramps fails} -body {failing {
    set text [bench_text pd_threshold]
    if {![regsub -line {^tran 4u 804u 0 4u$} $text {tran 4u 700u 0 4u} text]} {
        error "the pd_threshold deck's tran line has changed"
    }
    run_ngspice [standin_deck $text pd_threshold_ideal.spice [pd_standin {}]] $pdNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error: error: the ramp stopped at *}

test input-2.1 {a deck that no longer prints a figure fails} -body {failing {
    set text [bench_text stability]
    if {![regsub -line {^(print mu_min .*) f_last_ghz$} $text {\1} text]} {
        error "the stability deck's print line has changed"
    }
    set input [port 20.0 [notch 50e9 1e-3]]
    set output [port 10.0 [notch 1e9 1e-3]]
    set params [dict merge [port_params p1 $input] [port_params p2 $output]]
    run_ngspice [standin_deck $text stability_ports.spice $params] $stabilityNames
}} -returnCodes error -match glob -result {*run.log:*: no line gives f_last_ghz}

# cw_input

set cwNames {vce_max c1_max}

proc cw_standin {overrides} {
    set params {}
    foreach device {q1 q2 q3 qa qb qs} {
        dict set params ${device}_dc 1.0
        dict set params ${device}_swing 0.0
    }
    dict merge $params $overrides
}

proc cw_input {overrides} {
    measure cw_input cw_ideal.spice [cw_standin $overrides] $::cwNames
}

set number 0
foreach device {q1 q2 q3 qa qb qs} level {1.31 1.32 1.33 1.34 1.35 1.36} {
    incr number
    test cw_input-1.$number "vce_max is held by $device" -body {
        check_figures [cw_input [dict create ${device}_dc $level]] [dict create vce_max $level]
    } -result ok
}

test cw_input-2.1 {Q1 above Q2} -body {
    check_figures [cw_input {q1_dc 1.45 q2_dc 1.43}] {vce_max 1.45 c1_max 1.45}
} -result ok

test cw_input-2.2 {Q2 above Q1} -body {
    check_figures [cw_input {q1_dc 1.43 q2_dc 1.45}] {vce_max 1.45 c1_max 1.43}
} -result ok

test cw_input-2.3 {just past the 1.4 V limit} -body {
    check_figures [cw_input {q1_dc 1.401}] {vce_max 1.401}
} -result ok

test cw_input-2.4 {just inside the 1.4 V limit} -body {
    check_figures [cw_input {q1_dc 1.399}] {vce_max 1.399}
} -result ok

# -10 dBm available from 50 ohm is 0.1 V peak across a matched input, so a
# swing of 0.25 per unit puts Q1's peak at 1.45 V, which the bench's 10 ps
# steps must find within 6e-4.
test cw_input-3.1 {the source gives -10 dBm, seen in Q1's peak} -body {
    check_figures [cw_input {q1_dc 1.2 q1_swing 0.25}] {vce_max 1.45} 6e-4
} -result ok

test cw_input-3.2 {a larger swing on QB than on Q1} -body {
    check_figures [cw_input {q1_dc 1.2 q1_swing 0.1 qb_dc 1.0 qb_swing 0.4}] {vce_max 1.4 c1_max 1.3} 6e-4
} -result ok

test cw_input-4.1 {a DUT without QS's collector node fails} -body {
    measure cw_input cw_no_qs.spice {} $::cwNames
} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error: *xdut.cs*}

test input-2.2 {a deck that prints a figure twice fails} -body {failing {
    set text [bench_text sparam]
    if {![regsub -line {^print s11_max_db .*$} $text "&\nprint s21_db" text]} {
        error "the sparam deck's print line has changed"
    }
    run_ngspice [standin_deck $text sparam_ports.spice $below] $sparamNames
}} -returnCodes error -match glob -result {*run.log:*: s21_db is printed again, first on line *}

test input-2.3 {a stability deck that no longer prints f_mu_low_mhz fails} -body {failing {
    set text [bench_text stability]
    if {![regsub -line {^(print mu_low_min .*) f_mu_low_mhz$} $text {\1} text]} {
        error "the stability deck's low-frequency print line has changed"
    }
    set params [dict merge [port_params p1 [port 20.0]] [port_params p2 [port 10.0 [low_notch $tenMHz 1e-3]]]]
    run_ngspice [standin_deck $text stability_ports.spice $params] $lowNames
}} -returnCodes error -match glob -result {*run.log:*: no line gives f_mu_low_mhz}

# A failed second sweep leaves the 50 GHz point as the current plot, and the
# low figures must not be read from it.
test input-2.4 {a low-frequency sweep that fails fails the run} -body {failing {
    set text [bench_text stability]
    if {![regsub -line {^sp dec 20 1e6 100e6$} $text {sp dec 20 1e6 -100e6} text]} {
        error "the stability deck's low-frequency sweep has changed"
    }
    set params [dict merge [port_params p1 [port 20.0]] [port_params p2 [port 10.0 [low_notch $tenMHz 1e-3]]]]
    run_ngspice [standin_deck $text stability_ports.spice $params] $lowNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*}

test input-2.5 {a sparam deck that no longer prints zout_im_ohm fails} -body {failing {
    set text [bench_text sparam]
    if {![regsub -line {^(print zout_re_ohm) zout_im_ohm$} $text {\1} text]} {
        error "the sparam deck's impedance print line has changed"
    }
    set params [dict merge [port_params p1 [port 20.0]] [port_params p2 [port 10.0 [notch 2.0e9 5.0]]]]
    run_ngspice [standin_deck $text zout_ports.spice $params] $zoutNames
}} -returnCodes error -match glob -result {*run.log:*: no line gives zout_im_ohm}

test input-3.1 {a bench that was not netlisted fails} -body {
    measure nobench supply_ideal.spice [supply_standin {}] $supplyNames
} -returnCodes error -match glob -result {*build/benches/nobench.spice: no such file (run make netlist first)}

test input-3.2 {a deck without the DUT instance is refused} -body {
    standin_deck "supply bench\nVCC VCC 0 1.5\n.end" supply_ideal.spice {}
} -returnCodes error -result {deck: expected one instance "xdut RFIN RFOUT PD VCC GND lna_feedback", found 0}

test input-4.1 {a 1 dB point above the last level of the single tone fails} -body {failing {
    measure linearity linearity_cubic.spice [cubic_for -10.0] $linearityNames
}} -returnCodes error -match glob -result {*run.log:*: no line gives p1db_dbm}

test input-4.2 {a stand-in whose operating point cannot be solved fails the linearity run} -body {failing {
    measure linearity linearity_failing.spice {} $linearityNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*}

test input-4.3 {a linearity deck that reads a vector the run does not have fails} -body {failing {
    set text [bench_text linearity]
    if {[regsub -all -line {^linearize v\(src\) v\(rfout\)$} $text {linearize v(src) v(rfoutx)} text] != 2} {
        error "the linearity deck's linearize lines have changed"
    }
    run_ngspice [standin_deck $text linearity_cubic.spice [cubic_for -22.0]] \
        $linearityNames
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*}

cleanupTests
