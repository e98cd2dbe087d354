# design/clamp: variants.py, corner.tcl and study.sh's arguments

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set clamp [file join $root design clamp]

set python /opt/eda/bin/python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set folder [file join [temporaryDirectory] clamp_study]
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

set block [file join $folder block.spice]
write_file $block ".subckt lna_feedback RFIN RFOUT PD VCC GND\nXRL vcore c1 GND rppd w=4u l=2.41u m=1 b=0\nXRC2 vcore vc2 GND rppd w=4u l=1.565u m=1 b=0\nXRF e2 fb GND rppd w=2u l=3.25u m=1 b=0\n.ends\n"

proc variant {name source} {
    set out [file join $::folder $name.out.spice]
    file delete $out
    exec $::python [file join $::clamp variants.py] $name $source $out
    return [read_file $out]
}

test clamp-1.1 {kf puts its four devices right after RC2} -body {
    set lines [split [variant kf $block] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 7] [lindex $lines 8]
} -result {{XRC2 vcore vc2 GND rppd w=4u l=1.565u m=1 b=0} {* c1 clamp, variant kf} {XCK c1 kb cap_cmim w=5u l=8.45u m=1} {XRF e2 fb GND rppd w=2u l=3.25u m=1 b=0}}

test clamp-1.2 {none adds only the comment} -body {
    llength [split [variant none $block] \n]
} -result 7

test clamp-1.3 {an unknown variant fails with the list} -body {
    variant nosuch $block
} -returnCodes error -match glob -result {usage: variants.py none|k3|*}

test clamp-1.4 {a netlist without RC2 fails and names the file} -body {
    set bare [file join $::folder bare.spice]
    write_file $bare ".subckt lna_feedback RFIN RFOUT PD VCC GND\n.ends\n"
    variant kf $bare
} -returnCodes error -match glob -result {*bare.spice: no XRC2 line to add the clamp after}

test clamp-2.1 {slow, -40 C gives the slow model sections} -body {
    set text [exec [info nameofexecutable] [file join $::clamp corner.tcl] slow -40]
    list [regexp -all {\mmos_ss\M} $text] [regexp {res_wcs} $text] [regexp {cap_wcs} $text] \
        [regexp {hbt_wcs} $text] [lindex [split $text \n] end]
} -result {2 1 1 1 {.temp -40}}

test clamp-2.2 {slow_devices_fast_passives mixes the sections} -body {
    set text [exec [info nameofexecutable] [file join $::clamp corner.tcl] slow_devices_fast_passives 125]
    list [regexp {res_bcs} $text] [regexp {cap_bcs} $text] [regexp {hbt_wcs} $text]
} -result {1 1 1}

test clamp-2.3 {an unknown corner fails} -body {
    exec [info nameofexecutable] [file join $::clamp corner.tcl] nocorner 27
} -returnCodes error -match glob -result {usage: corner.tcl typical|slow|*}

test clamp-2.4 {a temperature that is not a number fails} -body {
    exec [info nameofexecutable] [file join $::clamp corner.tcl] slow hot
} -returnCodes error -match glob -result {usage: corner.tcl *}

test clamp-3.1 {study.sh with too few arguments prints its usage} -body {
    exec sh [file join $::clamp study.sh] kf slow -40
} -returnCodes error -match glob -result {usage: study.sh VARIANT CORNER TEMP TSTOP TFROM*}

file delete -force $folder
cleanupTests
