# Kit, names and helpers shared by generate.tcl and netlist.tcl

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set benchNames {sparam stability noise supply startup startup_full mirror cw_input cw_input_full linearity pd_threshold}

proc relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}
