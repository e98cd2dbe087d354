# Noise figure method against a matched attenuator

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::spiceout

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# The noise testbench is netlisted to build/benches/noise.spice. Until it exists
# we run the case deck, which has the same control block, so the test says which
# deck it ran.
set benchDeck [file join $root build benches noise.spice]
if {[file exists $benchDeck]} {
    set deck $benchDeck
} else {
    set deck [file join $root tests cases noise_bench.spice]
}
puts "noise_method.test: deck [string range $deck [string length $root/] end]"

set limitDb 0.02

# matched pi pad in 50 ohm
proc pad_resistors {lossDb} {
    set k [expr {10.0 ** ($lossDb / 20.0)}]
    set shunt [expr {50.0 * ($k + 1.0) / ($k - 1.0)}]
    set series [expr {50.0 * ($k * $k - 1.0) / (2.0 * $k)}]
    return [list $shunt $series]
}

# F = 1 + (L - 1) T / 290 for a matched pad at temperature T
proc hand_nf_db {lossDb tempC} {
    set loss [expr {10.0 ** ($lossDb / 10.0)}]
    set kelvin [expr {$tempC + 273.15}]
    return [expr {10.0 * log10(1.0 + ($loss - 1.0) * $kelvin / 290.0)}]
}

proc nf_within {measuredDb handDb} {
    set difference [expr {$measuredDb - $handDb}]
    if {abs($difference) > $::limitDb} {
        error [format "NF %.4f dB is %+.4f dB from the hand value %.4f dB (limit %.2f dB)" \
            $measuredDb $difference $handDb $::limitDb]
    }
    return ok
}

# The deck's own copy of the DUT and its temperature are dropped, as signoff
# drops them, so only the stand-in pad and the temperature given here count.
proc standin_deck {path lossDb tempC} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set kept {}
    set instances 0
    set inside 0
    set usesVdd 0
    set definesVdd 0
    set nodeset 0
    set number 0
    foreach line $lines {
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
        if {[regexp {^\.(include|inc|lib)\M.*lna_feedback} $card]} {
            continue
        }
        if {[regexp {^\.temp\M} $card]} {
            continue
        }

        # The bench's starting values name the block's nets, which the pad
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
            error "$path:$number: the deck sets its own temperature"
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
        error "$path:$number: .subckt lna_feedback has no .ends"
    }
    if {$instances != 1} {
        error "$path: expected one instance \"xdut RFIN RFOUT PD VCC GND lna_feedback\", found $instances"
    }

    lassign [pad_resistors $lossDb] shunt series
    set standin [list \
        ".subckt lna_feedback RFIN RFOUT PD VCC GND" \
        "Rin RFIN GND $shunt" \
        "Rseries RFIN RFOUT $series" \
        "Rout RFOUT GND $shunt" \
        "Rpd PD GND 1meg noisy=0" \
        "Rvcc VCC GND 1meg noisy=0" \
        ".ends" \
        ".temp $tempC"]
    if {$usesVdd && !$definesVdd} {
        lappend standin ".param vdd=1.5"
    }
    return [join [linsert $kept 1 {*}$standin] \n]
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
    set folder [exec mktemp -d -t pauro-noise.XXXXXX]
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
        set status [catch {exec ngspice -b deck.spice >& $log} message options]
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

proc standin_nf {lossDb tempC} {
    set text [standin_deck $::deck $lossDb $tempC]
    return [run_ngspice $text {nf_max_db nf_db}]
}

# hand values
test noise-1.1 {the hand formula gives the expected pad values} -body {
    lmap tempC {125 16.85 -40} {format %.4f [hand_nf_db 3.0 $tempC]}
} -result {3.7409 3.0000 2.5531}

test noise-1.2 {pad resistors are matched to 50 ohm and lose 3 dB} -body {
    lassign [pad_resistors 3.0] shunt series
    set parallel [expr {$shunt * 50.0 / ($shunt + 50.0)}]
    set input [expr {1.0 / (1.0 / $shunt + 1.0 / ($series + $parallel))}]
    set loss [expr {-20.0 * log10(2.0 * $input / ($input + 50.0) * $parallel / ($series + $parallel))}]
    format "%.6f %.6f" $input $loss
} -result {50.000000 3.000000}

# check function
test noise-2.1 {a reading inside the limit passes, either side} -body {
    list [nf_within 3.019 3.0] [nf_within 2.981 3.0]
} -result {ok ok}

test noise-2.2 {a reading just above the limit fails} -body {
    nf_within 3.021 3.0
} -returnCodes error -match glob -result {NF 3.0210 dB is +0.0210 dB from*}

test noise-2.3 {a reading just below the limit fails} -body {
    nf_within 2.979 3.0
} -returnCodes error -match glob -result {NF 2.9790 dB is -0.0210 dB from*}

# simulated pad
foreach {case tempC} {1 125 2 16.85 3 -40} {
    test noise-3.$case "a matched 3 dB pad reads its hand value at $tempC C" -body {
        set figures [standin_nf 3.0 $tempC]
        set hand [hand_nf_db 3.0 $tempC]
        list [nf_within [dict get $figures nf_db] $hand] \
            [nf_within [dict get $figures nf_max_db] $hand]
    } -result {ok ok}
}

# At 290 K a matched pad's NF equals its loss, so a 3.03 dB or a 2.97 dB pad
# reads 0.03 dB away from the 3 dB hand value.
test noise-4.1 {a pad 0.03 dB too lossy fails the check} -body {
    set figures [standin_nf 3.03 16.85]
    nf_within [dict get $figures nf_db] [hand_nf_db 3.0 16.85]
} -returnCodes error -match glob -result {NF 3.03* dB is +0.03* dB from the hand value 3.0000 dB*}

test noise-4.2 {a pad 0.03 dB too light fails the check} -body {
    set figures [standin_nf 2.97 16.85]
    nf_within [dict get $figures nf_db] [hand_nf_db 3.0 16.85]
} -returnCodes error -match glob -result {NF 2.97* dB is -0.03* dB from the hand value 3.0000 dB*}

# deck rewriting
test noise-5.1 {a deck without the DUT instance is refused} -setup {
    set path [makeFile "noise bench\nV1 a 0 dc 0 ac 1\n.end" nodut.spice]
} -body {
    standin_deck $path 3.0 27
} -cleanup {
    removeFile nodut.spice
} -returnCodes error -match glob -result {*nodut.spice: expected one instance*found 0}

test noise-5.2 {a deck that sets its own temperature is refused} -setup {
    set path [makeFile "noise bench\n.options temp=50\nxdut RFIN RFOUT PD VCC GND lna_feedback\n.end" hot.spice]
} -body {
    standin_deck $path 3.0 27
} -cleanup {
    removeFile hot.spice
} -returnCodes error -match glob -result {*hot.spice:2: the deck sets its own temperature}

cleanupTests
