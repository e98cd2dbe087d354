#!/usr/bin/env tclsh
# Netlists of lna_feedback and its benches, from the schematics that generate.tcl types out

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem common.tcl]
set cell lna_feedback
set ports {RFIN RFOUT PD VCC GND}
set dutLine "xdut RFIN RFOUT PD VCC GND lna_feedback"
set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

proc read_lines {path} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    return [split [string trimright $text \n] \n]
}

# tools and inputs
if {[auto_execok xschem] eq ""} {
    fail "xschem is not on PATH"
}
if {![file isfile $rcfile]} {
    fail "$rcfile: no such file"
}

# schematics
set status [catch {exec [info nameofexecutable] [file join $root xschem generate.tcl] 2>@1} message]
if {$status} {
    regsub {\n?child process exited abnormally$} $message {} message
    fail "generate.tcl failed:\n$message"
}

# xschem writes into its working folder and into HOME, so both point at a
# scratch folder, which also keeps a user's own xschemrc and symbols out.
set scratch [file join $root build xschem]
file delete -force $scratch
file mkdir [file join $scratch home]
set env(HOME) [file join $scratch home]
set env(PWD) $scratch
set env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]
cd $scratch

# Run xschem on one schematic and return the netlist it wrote, in the scratch
# folder. xschem leaves its status at 0 for a missing symbol, so the log is
# read as well.
proc run_xschem {schematic name options} {
    set log [file join $::scratch $name.log]
    set output [file join $::scratch $name.spice]
    set command [list xschem -n -s -q -x -r --rcfile $::rcfile \
        --tcl $options -o $::scratch -N $name.spice $schematic]
    set status [catch {exec {*}$command >& $log} message options]
    set where [relative $schematic]
    set problems {}
    foreach line [read_lines $log] {
        if {[regexp -nocase {error|not found|unable to|can ?not|missing} $line]} {
            lappend problems "  $line"
        } elseif {[regexp -nocase {warning} $line]} {
            puts stderr "netlist.tcl: $where: $line"
        }
    }
    if {[llength $problems] > 12} {
        set problems [lreplace $problems 12 end "  and [expr {[llength $problems] - 12}] more lines"]
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit status [lindex $code 2]"
        }
        fail "$where: xschem failed ($message), log in [relative $log]\n[join $problems \n]"
    }
    if {[llength $problems]} {
        fail "$where: xschem reports\n[join $problems \n]"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        fail "$where: xschem wrote no netlist"
    }
    set number 0
    foreach line [read_lines $output] {
        incr number
        if {[string match -nocase "*IS MISSING*" $line]} {
            fail "$where: [relative $output]:$number: $line"
        }
    }
    return $output
}

# Copy into a temporary file beside the target, then rename, so a failed run
# leaves the previous netlist whole.
proc install {from to} {
    file mkdir [file dirname $to]
    set temporary $to.tmp[pid]
    file copy -force $from $temporary
    file rename -force $temporary $to
}

# block
set schematic [file join $root xschem $cell.sch]
set output [run_xschem $schematic $cell {set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1}]
set where "[relative $schematic]: [relative $output]"
set state before
set number 0
foreach line [read_lines $output] {
    incr number
    set card [string trim $line]
    if {$card eq "" || [string index $card 0] eq "*"} {
        continue
    }
    switch -- $state {
        before {
            if {$card ne ".subckt $cell $ports"} {
                fail "$where:$number: expected \".subckt $cell $ports\", found \"$card\""
            }
            set state inside
        }
        inside {
            if {$card eq ".ends"} {
                set state after
            } elseif {![regexp {^X\S+(\s+\S+)+$} $card]} {
                fail "$where:$number: not a device line: \"$card\""
            }
        }
        after {
            if {$card ne ".end"} {
                fail "$where:$number: a line outside the subcircuit: \"$card\""
            }
        }
    }
}
if {$state ne "after"} {
    fail "$where: no complete .subckt $cell"
}
install $output [file join $root build netlist $cell.spice]

# benches
foreach bench $benchNames {
    set schematic [file join $root xschem benches $bench.sch]
    set target [file join $root build benches $bench.spice]
    if {![file exists $schematic]} {
        file delete $target
        continue
    }
    set output [run_xschem $schematic $bench {set top_is_subckt 0; set lvs_netlist 0; set spiceprefix 1}]
    set where "[relative $schematic]: [relative $output]"
    set lines [read_lines $output]
    set duts [lsearch -all -exact $lines $dutLine]
    if {[llength $duts] != 1} {
        fail "$where: expected the line \"$dutLine\" once, found it [llength $duts] times"
    }
    if {[lindex $lines end] ne ".end"} {
        fail "$where:[llength $lines]: the deck does not end in .end"
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            fail "$where: the deck defines a subcircuit, the block must come from its own netlist"
        }
    }

    # the body, line for line, as one block
    set body [read_lines [file join $root xschem benches $bench.cir]]
    set verbatim 0
    foreach first [lsearch -all -exact $lines [lindex $body 0]] {
        if {[lrange $lines $first [expr {$first + [llength $body] - 1}]] eq $body} {
            set verbatim 1
        }
    }
    if {!$verbatim} {
        fail "$where: the deck does not hold xschem/benches/$bench.cir verbatim"
    }
    install $output $target
}
