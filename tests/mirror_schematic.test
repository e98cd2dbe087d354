# Q3 to Q1 mirror ratio on the schematic netlist, every corner and temperature

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::spiceout

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# The extracted netlist merges Q1's three devices and renumbers them, so the
# mirror bench's probes exist only in the schematic netlist. This file holds the
# row's limits there while the sign-off row stays pending.
set low 0.9
set high 1.1
set corners {typical slow fast slow_devices_fast_passives fast_devices_slow_passives}
set temperatures {-40 27 125}

# Every value must be a number within the limits. Returns the least and the
# greatest with their points, or raises an error naming the points outside.
proc hold_within {values low high} {
    if {[dict size $values] == 0} {
        error "no values"
    }
    set outside {}
    set least {}
    set greatest {}
    dict for {point value} $values {
        if {![string is double -strict $value]} {
            error "$point: '$value' is not a number"
        }
        if {$value < $low || $value > $high} {
            lappend outside "$point $value"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $point $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $point $value]
        }
    }
    if {[llength $outside]} {
        error "outside $low to $high: [join $outside {, }]"
    }
    return [list $least $greatest]
}

# limits of the check itself

test mirror-1.1 {values inside pass, and the least and greatest are found} -body {
    hold_within {a 0.95 b 1.05 c 1.0} $low $high
} -result {{a 0.95} {b 1.05}}

test mirror-1.2 {the same values in the other order} -body {
    hold_within {c 1.0 b 1.05 a 0.95} $low $high
} -result {{a 0.95} {b 1.05}}

test mirror-1.3 {just below the least limit fails} -body {
    hold_within {a 0.8999 b 1.0} $low $high
} -returnCodes error -result {outside 0.9 to 1.1: a 0.8999}

test mirror-1.4 {just above the greatest limit fails} -body {
    hold_within {a 1.0 b 1.1001} $low $high
} -returnCodes error -result {outside 0.9 to 1.1: b 1.1001}

test mirror-1.5 {no values fail} -body {
    hold_within {} $low $high
} -returnCodes error -result {no values}

test mirror-1.6 {a garbled value fails} -body {
    hold_within {a 1.0 b 0,98} $low $high
} -returnCodes error -result {b: '0,98' is not a number}

# the schematic at every corner

set deck [file join $root build benches mirror.spice]
set netlist [file join $root build netlist lna_feedback.spice]

test mirror-2.1 {IC1 / (30 Iref) within 0.9 to 1.1 at every corner and temperature} -body {
    foreach path [list $deck $netlist] {
        if {![file exists $path]} {
            error "$path is missing, run make netlist"
        }
    }
    set values {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set point "$corner $temperature"
            set status [catch {
                exec env NETLISTED=1 sh [file join $root design sim.sh] mirror $corner $temperature $netlist
            } message]
            set log [file join $root build sim mirror-$corner-$temperature run.log]
            if {$status} {
                error "$point: $message"
            }
            dict set values $point [dict get [::pauro::spiceout::figures $log mirror_ratio] mirror_ratio]
        }
    }
    lassign [hold_within $values $low $high] least greatest
    puts "mirror_schematic.test: least [lindex $least 1] at [lindex $least 0], greatest [lindex $greatest 1] at [lindex $greatest 0]"
    return ok
} -result ok

cleanupTests
