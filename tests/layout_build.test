# The KLayout scripts of layout/build.sh fail with a message and a non-zero status

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kitKlayout [file join $env(PDK_ROOT) $env(PDK) libs.tech klayout]

# exit code and output of one KLayout script
proc run_script {script arguments {library 1}} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set saved [array get ::env KLAYOUT_PATH]
    if {$library} {
        set ::env(KLAYOUT_PATH) $::kitKlayout
    } else {
        unset -nocomplain ::env(KLAYOUT_PATH)
    }
    # the kit's PCell library writes fixed file names under TMPDIR (layout/build.sh)
    set savedTmp [array get ::env TMPDIR]
    set ::env(TMPDIR) [scratch tmp]
    set command [list klayout -zz {*}$arguments -r [file join $::root layout $script]]
    set status [catch {exec {*}$command 2>@1} output options]
    unset -nocomplain ::env(KLAYOUT_PATH) ::env(TMPDIR)
    array set ::env $saved
    array set ::env $savedTmp
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output]]
}

proc scratch {name} {
    set folder [file join [temporaryDirectory] layout_build $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# npn13G2 cells

test layout_build-1.1 {devices.py writes the cell of Nx=1} -body {
    set out [scratch nx1]
    lassign [run_script devices.py [list -rd nx=1 -rd out=$out]] code output
    list $code [file exists [file join $out npn13G2_nx1.gds]] [regexp {npn13G2_nx1 [0-9.]+ x [0-9.]+ um} $output]
} -result {0 1 1}

test layout_build-1.2 {devices.py without emitter counts fails} -body {
    run_script devices.py [list -rd out=[scratch none]]
} -result {1 {devices.py: give the emitter counts, as in -rd nx="1 10"}}

test layout_build-1.3 {devices.py refuses Nx=11, just past the PCell's range} -body {
    run_script devices.py [list -rd nx=11 -rd out=[scratch nx11]]
} -result {1 {devices.py: Nx=11 is outside the PCell's range of 1 to 10}}

test layout_build-1.4 {devices.py refuses Nx=0, just below the PCell's range} -body {
    run_script devices.py [list -rd nx=0 -rd out=[scratch nx0]]
} -result {1 {devices.py: Nx=0 is outside the PCell's range of 1 to 10}}

test layout_build-1.5 {devices.py without the kit's library fails} -body {
    run_script devices.py [list -rd nx=1 -rd out=[scratch nolib]] 0
} -result {1 {devices.py: library SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder}}

test layout_build-1.6 {devices.py with a garbled count fails} -body {
    lassign [run_script devices.py [list -rd nx=ten -rd out=[scratch garbled]]] code output
    list $code [string match *ValueError* $output]
} -result {1 1}

# resistor marking

test layout_build-2.1 {postfix.py without its files fails} -body {
    run_script postfix.py {}
} -result {1 {postfix.py: give -rd input=GDS -rd output=GDS}}

test layout_build-2.2 {postfix.py on a GDS with no resistor cell fails} -body {
    set out [scratch postfix]
    set input [file join $out nx1.gds]
    run_script devices.py [list -rd nx=1 -rd out=$out]
    file rename [file join $out npn13G2_nx1.gds] $input
    run_script postfix.py [list -rd input=$input -rd output=[file join $out fixed.gds]]
} -result [list 1 "postfix.py: [file join [temporaryDirectory] layout_build postfix nx1.gds] has no rppd or rhigh cell"]

cleanupTests
