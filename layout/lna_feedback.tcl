# lna_feedback layout, drawn by Magic in batch from the block's netlist

set netlist_path build/netlist/lna_feedback.spice
if {[info exists env(LAYOUT_NETLIST)] && $env(LAYOUT_NETLIST) ne ""} {
    set netlist_path $env(LAYOUT_NETLIST)
}
set cells_dir build/layout
if {[info exists env(LAYOUT_CELLS)] && $env(LAYOUT_CELLS) ne ""} {
    set cells_dir $env(LAYOUT_CELLS)
}
if {![info exists env(LAYOUT_GDS)] || $env(LAYOUT_GDS) eq ""} {
    puts stderr "lna_feedback.tcl: set LAYOUT_GDS to the GDS file to write"
    exit 1
}
set gds_path $env(LAYOUT_GDS)

proc fail {message} {
    error $message
}

# Netlist

proc si_value {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?[a-z]*$} $text -> number suffix]} {
        return ""
    }
    set scale [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$number * [dict get $scale $suffix]}]
}

proc microns {value} {
    return [expr {$value * 1e6}]
}

# Instances are keyed by their name in lower case without the leading X's,
# so that XQ1a, xq1a and XXQ1A are one device.
proc read_netlist {path subckt} {
    if {![file readable $path]} {
        fail "$path: netlist not found"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set logical {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} {
                fail "$path:$number: continuation with nothing before it"
            }
            lset logical end 1 "[lindex $logical end 1] [string range $line 1 end]"
        } else {
            lappend logical [list $number $line]
        }
    }

    set devices [dict create]
    set inside 0
    set found 0
    foreach entry $logical {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} continue
        if {[string index $first 0] ne "x"} {
            fail "$path:$number: only subcircuit instances can be placed: $line"
        }
        set nodes {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params]} {
                fail "$path:$number: node after parameters: $line"
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set key [string tolower [string trimleft [lindex $words 0] xX]]
        if {[dict exists $devices $key]} {
            fail "$path:$number: instance $key appears twice"
        }
        dict set devices $key [dict create name [lindex $words 0] model $model \
            nodes $nodes params $params line $number]
    }
    if {!$found} {
        fail "$path: no .subckt $subckt"
    }
    return $devices
}

set devices [read_netlist $netlist_path lna_feedback]
set placed [dict create]

proc device {key} {
    if {![dict exists $::devices $key]} {
        fail "$::netlist_path: no instance $key, which the floorplan places"
    }
    dict set ::placed $key 1
    return [dict get $::devices $key]
}

proc where {key} {
    return "$::netlist_path:[dict get $::devices $key line]"
}

proc param {key name {default ""}} {
    set params [dict get $::devices $key params]
    if {![dict exists $params $name]} {
        if {$default ne ""} { return $default }
        fail "[where $key]: $key has no $name"
    }
    set value [si_value [dict get $params $name]]
    if {$value eq ""} {
        fail "[where $key]: $key has an unreadable $name=[dict get $params $name]"
    }
    return $value
}

proc node {key index} {
    return [lindex [dict get $::devices $key nodes] $index]
}

proc expect_model {key models} {
    set model [dict get [device $key] model]
    if {$model ni $models} {
        fail "[where $key]: $key is a $model, and the floorplan has a place for [join $models " or "] there"
    }
    if {[param $key m 1] != 1} {
        fail "[where $key]: $key has m=[param $key m], which the layout does not draw"
    }
    return $model
}

# Geometry

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc even {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

set shapes {}
set spacing [dict create m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64 m7 2.0]

proc rect {layer net x1 y1 x2 y2} {
    set box [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                 [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
    box {*}$box
    paint $layer
    lappend ::shapes [list $layer $net {*}$box]
}

proc wire {layer net width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer $net [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
            [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
    }
}

proc path {layer net width points} {
    wire $layer $net $width {*}$points
}

# One via between each pair of metals from lower to upper, centred on x y.
proc via {net x y lower upper {size 0.3}} {
    for {set level $lower} {$level < $upper} {incr level} {
        switch $level {
            5 { set cut [expr {max($size, 1.64)}] }
            6 { set cut [expr {max($size, 2.0)}] }
            default { set cut $size }
        }
        set half [expr {$cut / 2.0}]
        set pad $half
        if {$level == 5} { set pad [expr {max($half, 0.82)}] }
        if {$level == 6} { set pad [expr {max($half, 1.0)}] }
        set x1 [expr {$x - $half}]
        set y1 [expr {$y - $half}]
        set x2 [expr {$x + $half}]
        set y2 [expr {$y + $half}]
        rect m$level $net [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect m[expr {$level + 1}] $net [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        switch $level {
            5 { set inner [expr {$half - 0.51}] }
            6 { set inner [expr {$half - 0.05}] }
            default { set inner $half }
        }
        box [snap [expr {$x - $inner}]] [snap [expr {$y - $inner}]] [snap [expr {$x + $inner}]] [snap [expr {$y + $inner}]]
        paint via$level
    }
}

# A via array filling a rectangle between two metals.
proc via_area {net lower upper x1 y1 x2 y2} {
    for {set level $lower} {$level < $upper} {incr level} {
        rect m$level $net $x1 $y1 $x2 $y2
        rect m[expr {$level + 1}] $net $x1 $y1 $x2 $y2
        switch $level {
            5 { set border 0.5 }
            6 { set border 0.5 }
            default { set border 0.0 }
        }
        box [snap [expr {min($x1,$x2) + $border}]] [snap [expr {min($y1,$y2) + $border}]] \
            [snap [expr {max($x1,$x2) - $border}]] [snap [expr {max($y1,$y2) - $border}]]
        paint via$level
    }
}

proc port_label {net layer x1 y1 x2 y2} {
    rect $layer $net $x1 $y1 $x2 $y2
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}

# Device cells

proc generate {type params} {
    set name ${type}_[incr ::generated]
    set params [dict merge [sg13g2::${type}_defaults] $params]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $params
    popstack
    return $name
}

proc label_at {cell label} {
    load $cell
    if {[catch {findlabel $label}]} {
        fail "generated cell $cell has no label $label"
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc cell_box {cell} {
    load $cell
    select top cell
    return [box values]
}

proc place_cell {cell x y} {
    load lna_feedback
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

set mos_models {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}

# A MOS device drawn as one or more parts of some fingers each, centred at
# the given points; the finger width divides the netlist's total width.
proc mos {key fingers centres} {
    set model [expect_model $key $::mos_models]
    set width [microns [param $key w]]
    set length [microns [param $key l]]
    set parts [llength $centres]
    set finger [even [expr {$width / ($fingers * $parts)}]]
    set guard [expr {$model eq "sg13_hv_pmos"}]
    set cell [generate $model [dict create w $finger l $length nf $fingers guard $guard]]

    set first [label_at $cell [expr {$fingers == 1 ? "D" : "D0"}]]
    set second [label_at $cell [expr {$fingers == 1 ? "S" : "S1"}]]
    set gate [label_at $cell [expr {$fingers == 1 ? "G" : "G0"}]]
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set body [expr {$guard ? [lindex [label_at $cell B] 1] : 0}]
    set extent [cell_box $cell]

    set result {}
    foreach centre $centres {
        lassign $centre x y
        place_cell $cell $x $y
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend strips [expr {$x + [lindex $first 0] + $k * $pitch}]
        }
        set gates {}
        for {set k 0} {$k < $fingers} {incr k} {
            lappend gates [expr {$x + [lindex $first 0] + ($k + 0.5) * $pitch}]
        }
        lappend result [dict create key $key x $x y $y finger $finger fingers $fingers \
            strips $strips gates $gates gate_y [expr {$y + [lindex $gate 1]}] \
            body_y [expr {$y + $body}] guard $guard \
            box [list [expr {$x + [lindex $extent 0]}] [expr {$y + [lindex $extent 1]}] \
                     [expr {$x + [lindex $extent 2]}] [expr {$y + [lindex $extent 3]}]] \
            nodes [dict get $::devices $key nodes]]
    }
    return $result
}

proc npn {key x y} {
    expect_model $key npn13G2
    set count [expr {int([param $key nx 1])}]
    foreach name {ny} {
        if {[param $key $name 1] != 1} {
            fail "[where $key]: $key has $name=[param $key $name], the cells are drawn with 1"
        }
    }
    foreach {name drawn} {le 0.9 we 0.07} {
        set params [dict get $::devices $key params]
        if {[dict exists $params $name] && abs([microns [param $key $name]] - $drawn) > 1e-6} {
            fail "[where $key]: $key has $name=[dict get $params $name], the cells are drawn with ${drawn}u"
        }
    }
    set cell npn13G2_nx$count
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set file [file join $::cells_dir $cell.gds]
        if {![file readable $file]} {
            fail "[where $key]: no cell for npn13G2 Nx=$count, $file is missing"
        }
        gds read $file
    }
    place_cell $cell $x $y
    set right [expr {$x + 0.925 + ($count - 1) * 1.85}]
    return [dict create key $key x $x y $y count $count right $right \
        nodes [dict get $::devices $key nodes]]
}

# A resistor drawn as equal segments in a row, centred at x y with the given pitch.
proc resistor {key segments x y pitch {rotate 0}} {
    set model [expect_model $key {rppd rhigh}]
    if {[param $key b 0] != 0} {
        fail "[where $key]: $key has b=[param $key b], the layout draws straight bars"
    }
    set width [microns [param $key w]]
    set length [even [expr {[microns [param $key l]] / $segments}]]
    set cell [generate $model [dict create w $width l $length bar 0 guard 0]]
    set top [label_at $cell R1]
    set ends {}
    for {set k 0} {$k < $segments} {incr k} {
        set cx [expr {$x + $k * $pitch}]
        place_cell $cell $cx $y
        lappend ends [list [list $cx [expr {$y + [lindex $top 1]}]] [list $cx [expr {$y - [lindex $top 1]}]]]
    }
    return [dict create key $key ends $ends width $width length $length \
        nodes [dict get $::devices $key nodes]]
}

proc cap_span {key} {
    expect_model $key cap_cmim
    return [expr {[even [microns [param $key w]]] + 1.2}]
}

proc capacitor {key x y} {
    expect_model $key cap_cmim
    set width [even [microns [param $key w]]]
    set length [even [microns [param $key l]]]
    set cell [generate cap_cmim [dict create w $width l $length]]
    set extent [cell_box $cell]
    set size_x [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set size_y [expr {[lindex $extent 3] - [lindex $extent 1]}]
    set cx [expr {$x + $size_x / 2.0}]
    set cy [expr {$y + $size_y / 2.0}]
    place_cell $cell $cx $cy
    return [dict create key $key x1 $x y1 $y x2 [expr {$x + $size_x}] y2 [expr {$y + $size_y}] \
        cx $cx cy $cy top_x [expr {$width / 2.0 - 0.2}] top_y [expr {$length / 2.0 - 0.2}] \
        nodes [dict get $::devices $key nodes]]
}

proc main {} {
    global devices
    gds readonly true
    cellname create lna_feedback
    load lna_feedback

    # Capacitors
    set margin 2.5
    set right 194.5
    set cf [capacitor cf $margin $margin]
    set cin1 [capacitor cin_1 $margin [expr {[dict get $cf y2] + 1.2}]]
    set cin2 [capacitor cin_2 $margin [expr {[dict get $cin1 y2] + 0.6}]]
    set cout [capacitor cout [expr {$right - [cap_span cout]}] $margin]
    set y [expr {[dict get $cout y2] + 1.2}]
    set cdec1 [capacitor cdec_1 [expr {$right - [cap_span cdec_1]}] $y]
    set cdec2 [capacitor cdec_2 [expr {$right - [cap_span cdec_2]}] [expr {[dict get $cdec1 y2] + 0.6}]]
    set css [capacitor css [expr {[dict get $cdec1 x1] - 1.2 - [cap_span css]}] $y]

    # Sink mirror row
    set row {mfd1}
    for {set k 1} {$k <= 10} {incr k} { lappend row mf1_$k }
    lappend row mf0
    for {set k 11} {$k <= 20} {incr k} { lappend row mf1_$k }
    lappend row mfd2
    set sink {}
    set x 76.0
    foreach key $row {
        lappend sink {*}[mos $key 1 [list [list $x 10.0]]]
        set x [expr {$x + 1.7}]
    }

    # Gain stage
    set q1 {}
    foreach key {q1a q1b q1c} y {24.0 31.5 39.0} {
        lappend q1 [npn $key 76.0 $y]
    }
    set q2 [npn q2 102.0 24.0]
    set rl [resistor rl 1 104.0 36.0 3]
    set rc2 [resistor rc2 1 112.0 36.0 3]
    set rf [resistor rf 1 120.0 36.0 3]
    set rser [resistor rser 1 118.0 45.0 3]

    # Bias core
    set mpa [mos mpa 2 {{76 64}}]
    set mpb [mos mpb 2 {{83 64}}]
    set mpc [mos mpc 10 {{95 64}}]
    set mpf [mos mpf 4 {{110 64}}]
    set mbh [mos mbh 1 {{120 64}}]
    set rb [resistor rb 1 74.0 84.0 2.0]
    set rb3a {}
    for {set k 1} {$k <= 30} {incr k} {
        set cx [expr {76.0 + (($k - 1) % 15) * 2.0}]
        set cy [expr {$k <= 15 ? 84.0 : 97.0}]
        lappend rb3a [resistor rb3_$k 1 $cx $cy 2.0]
    }
    set q3 [npn q3 112.0 84.0]
    set qa [npn qa 112.0 94.0]
    set qb [npn qb 76.0 140.0]
    set rp [resistor rp 1 110 120 2.0]
    set rfr {}
    foreach k {1 2 3 4} {
        lappend rfr [resistor rfr_$k 1 [expr {74.0 + $k * 2.0}] 120 2.0]
    }
    set rsn [resistor rsn 1 90 120 2.0]
    set rse [resistor rse 1 94 120 2.0]
    set ren [resistor ren 6 98 150 1.6]
    set rss [resistor rss 8 108 150 1.6]
    set qs [npn qs 100 135]
    set rks [resistor rks 3 88 150 1.6]
    foreach key {mbd ms1 min mcl} x {76 80 84 88} {
        mos $key 1 [list [list $x 170]]
    }
    foreach key {msd mso msu mks mip} x {98 104 110 116 122} {
        mos $key 1 [list [list $x 170]]
    }
    mos mcd 2 {{104 185}}
    mos mhu 2 {{112 185}}
    mos mhp 2 {{120 185}}
    mos mhl 1 {{90 185}}

    # Header
    set mh [mos mh 25 {{145 157} {171 157} {145 182} {171 182}}]

    dict for {key info} $devices {
        if {![dict exists $::placed $key]} {
            fail "[where $key]: the floorplan has no place for [dict get $info name] ([dict get $info model])"
        }
    }

    load lna_feedback
    select top cell
    puts "placement done: [box values]"
    gds write $::gds_path
}

if {[catch {main} message]} {
    puts stderr "lna_feedback.tcl: $message"
    exit 1
}
