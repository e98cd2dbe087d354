# Text files read whole into lines, and errors that name the file and line

package require Tcl 8.6
package provide pauro::textfile 0.1

namespace eval ::pauro::textfile {
    namespace export fail read_lines
}

# Raise "PATH:LINE: MESSAGE", or "PATH: MESSAGE" when LINE is empty.
proc ::pauro::textfile::fail {path line message} {
    if {$line eq ""} {
        error "$path: $message"
    }
    error "$path:$line: $message"
}

# The lines of a file; a missing file fails with its path.
proc ::pauro::textfile::read_lines {path} {
    if {![file isfile $path]} {
        fail $path "" "no such file"
    }
    set channel [open $path r]
    try {
        return [split [read $channel] \n]
    } finally {
        close $channel
    }
}
