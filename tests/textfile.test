# pauro::textfile: a file's lines, and errors that name the file and line

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pauro::textfile

set cases [file join $root tests cases textfile]

test textfile-1.1 {a file's lines, with the empty one after its last newline} -body {
    ::pauro::textfile::read_lines [file join $cases two_lines.txt]
} -result {first second {}}

test textfile-1.2 {a missing file fails with its path} -body {
    ::pauro::textfile::read_lines [file join $cases none.txt]
} -returnCodes error -match glob -result {*textfile/none.txt: no such file}

test textfile-1.3 {a folder is no file} -body {
    ::pauro::textfile::read_lines $cases
} -returnCodes error -match glob -result {*textfile: no such file}

test textfile-2.1 {an error with a line names the file and the line} -body {
    ::pauro::textfile::fail data.csv 7 "expected 8 fields, got 7"
} -returnCodes error -result {data.csv:7: expected 8 fields, got 7}

test textfile-2.2 {an error without a line names the file alone} -body {
    ::pauro::textfile::fail data.csv "" "no header"
} -returnCodes error -result {data.csv: no header}

cleanupTests
