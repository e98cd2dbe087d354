# pauro::spiceout

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::spiceout

proc case {name} {
    file join $::root tests cases spiceout $name
}

proc read_noise {name} {
    pauro::spiceout::figures [case $name] {nf_max_db nf_db}
}

test spiceout-1.1 {figures are read from an ngspice log} -body {
    read_noise good.out
} -result {nf_max_db 3.740929 nf_db 3.740929}

test spiceout-1.2 {only the named figures are returned, in the order asked} -body {
    pauro::spiceout::figures [case good.out] {nf_db}
} -result {nf_db 3.740929}

test spiceout-2.1 {a missing figure names the file and its last line} -body {
    read_noise missing.out
} -returnCodes error -match regexp -result {/missing\.out:15: no line gives nf_db$}

test spiceout-2.2 {a garbled value names the file and line} -body {
    read_noise garbled.out
} -returnCodes error -match regexp -result {/garbled\.out:15: nf_db is not a number: "3\.74o929e\+00"$}

test spiceout-2.3 {nan is not a number} -body {
    read_noise nan.out
} -returnCodes error -match regexp -result {/nan\.out:15: nf_db is not a number: "nan"$}

test spiceout-2.4 {a figure printed without a value is refused} -body {
    read_noise novalue.out
} -returnCodes error -match regexp -result {/novalue\.out:15: nf_db has no value$}

test spiceout-2.5 {a line that is not name = number where a figure is expected} -body {
    read_noise unparsable.out
} -returnCodes error -match regexp -result {/unparsable\.out:15: cannot read nf_db from "nf_db +3\.740929e\+00"$}

test spiceout-2.6 {a figure printed twice is refused} -body {
    read_noise twice.out
} -returnCodes error -match regexp -result {/twice\.out:16: nf_db is printed again, first on line 15$}

test spiceout-3.1 {an ngspice error voids the log even when figures follow} -body {
    read_noise error.out
} -returnCodes error -match regexp -result {/error\.out:2: ngspice reports an error: Error: RHS "nf_bnd\[80\]" invalid$}

test spiceout-3.2 {an undefined parameter voids the log} -body {
    read_noise fatal.out
} -returnCodes error -match regexp -result {/fatal\.out:2: ngspice reports an error: Undefined parameter \[vdd\]$}

test spiceout-4.1 {an empty file is refused} -body {
    read_noise empty.out
} -returnCodes error -match regexp -result {/empty\.out:1: file is empty$}

test spiceout-4.2 {a file that does not exist is refused} -body {
    read_noise absent.out
} -returnCodes error -match regexp -result {/absent\.out: no such file$}

test spiceout-4.3 {the error code carries the file and line} -body {
    catch {read_noise garbled.out} message options
    lassign [dict get $options -errorcode] group module path line
    list $group $module [file tail $path] $line
} -result {PAURO SPICEOUT garbled.out 15}

cleanupTests
