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

# The 100 us ramp runs with steps of at most 0.1 us, so it passes within
# 0.05 us of halfway, where the window is 1 to within 1e-6.
set deviceCases {
    q1 {q1_vcc 0.0 q1_slow 1.61} 1.61 2e-5
    q2 {q2_mid 0.62 e2_vcc 0.3} 1.62 2e-5
    q3 {q3_pd 0.63} 1.63 2e-5
    qa {qa_vcc 1.64} 1.64 2e-5
    qb {qb_vcc 0.0 qb_slow 1.65} 1.65 2e-5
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
    {negative drain halfway up the 100 us ramp} {e2_slow -1.25 gf_vcc -0.3} 1.25 2e-5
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

# i_mid flows after 10 us, in ramp10u (event 10 us, end 12 us) and pdramp10u
# (event 11.003 us, end 13 us): outside the band it never settles, so settle_us
# reads the longer window, 2 us; inside, 0.
set number 0
foreach {label offset settle ratio} {
    {1.005 % high, outside} 0.01005 2.0 1.0
    {0.995 % high, inside} 0.00995 0.0 1.0
    {1.005 % low, outside} -0.01005 2.0 0.98995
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

test input-1.5 {a current that never falls through half fails the run} -body {failing {
    pd_measure {th_up 1.2 th_down 1.2}
}} -returnCodes error -match glob -result {*run.log:*: ngspice reports an error:*rise_cross*}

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

test input-2.2 {a deck that prints a figure twice fails} -body {failing {
    set text [bench_text sparam]
    if {![regsub -line {^print s11_max_db .*$} $text "&\nprint s21_db" text]} {
        error "the sparam deck's print line has changed"
    }
    run_ngspice [standin_deck $text sparam_ports.spice $below] $sparamNames
}} -returnCodes error -match glob -result {*run.log:*: s21_db is printed again, first on line *}

test input-3.1 {a bench that was not netlisted fails} -body {
    measure nobench supply_ideal.spice [supply_standin {}] $supplyNames
} -returnCodes error -match glob -result {*build/benches/nobench.spice: no such file (run make netlist first)}

test input-3.2 {a deck without the DUT instance is refused} -body {
    standin_deck "supply bench\nVCC VCC 0 1.5\n.end" supply_ideal.spice {}
} -returnCodes error -result {deck: expected one instance "xdut RFIN RFOUT PD VCC GND lna_feedback", found 0}

cleanupTests
