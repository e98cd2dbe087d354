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

proc fine_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc even {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

set shapes {}
set spacing [dict create m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64 m7 2.0]

proc rect {layer net x1 y1 x2 y2} {
    set box [list [fine_grid [expr {min($x1, $x2)}]] [fine_grid [expr {min($y1, $y2)}]] \
                 [fine_grid [expr {max($x1, $x2)}]] [fine_grid [expr {max($y1, $y2)}]]]
    box {*}$box
    paint $layer
    lappend ::shapes [list $layer $net {*}$box]
    if {$layer in {m4 m5}} {
        occupy $layer $net {*}$box
    }
}

proc draw_wire {layer net width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer $net [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
            [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
    }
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
        set pad [expr {max($half, 0.2)}]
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
        box [fine_grid [expr {$x - $inner}]] [fine_grid [expr {$y - $inner}]] [fine_grid [expr {$x + $inner}]] [fine_grid [expr {$y + $inner}]]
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
            default { set border 0.06 }
        }
        box [fine_grid [expr {min($x1,$x2) + $border}]] [fine_grid [expr {min($y1,$y2) + $border}]] \
            [fine_grid [expr {max($x1,$x2) - $border}]] [fine_grid [expr {max($y1,$y2) - $border}]]
        paint via$level
    }
}

# port direction and use, for the LEF
set port_kinds {
    RFIN {input signal} RFOUT {output signal} PD {input signal}
    VCC {inout power} GND {inout ground}
}

# ptap strip with contacts, 1.2 um tall, on GND
proc substrate_tie {x1 x2 y} {
    box $x1 [expr {$y - 0.6}] [fine_grid $x2] [expr {$y + 0.6}]
    paint ptap
    set inner [list [expr {$x1 + 0.2}] [expr {$y - 0.4}] [fine_grid [expr {$x2 - 0.2}]] [expr {$y + 0.4}]]
    box {*}$inner
    paint ptapc
    lappend ::shapes [list m1 GND {*}$inner]
}

proc port_label {net layer x1 y1 x2 y2} {
    rect $layer $net $x1 $y1 $x2 $y2
    box [fine_grid $x1] [fine_grid $y1] [fine_grid $x2] [fine_grid $y2]
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
    lassign [dict get $::port_kinds $net] class use
    port class $class
    port use $use
}

# Net name on a drawn shape, which extraction takes as the net's main node
proc net_label {net layer x y} {
    box [fine_grid $x] [fine_grid $y] [fine_grid $x] [fine_grid $y]
    label $net FreeSans 0.3 0 0 0 c $layer
}

# Routing grid

# Metal4 prefers vertical and Metal5 horizontal runs on one 0.7 um grid, with
# 0.4 um wires, so neighbouring tracks of different nets keep 0.3 um apart.
set size 199.5
set grid 0.7
set track 0.4
array set owner {}
array set bucket {}
array set access {}
set pins {}

proc node_x {i} { return [expr {$i * $::grid}] }

# Every grid node near a shape belongs to its net; a node near two nets to none.
proc occupy {layer net x1 y1 x2 y2} {
    set level [string index $layer 1]
    set reach [expr {$::track / 2.0 + [dict get $::spacing $layer] - 0.001}]
    for {set i [expr {int(ceil(($x1 - $reach) / $::grid))}]} {$i * $::grid <= $x2 + $reach} {incr i} {
        for {set j [expr {int(ceil(($y1 - $reach) / $::grid))}]} {$j * $::grid <= $y2 + $reach} {incr j} {
            set key $level,$i,$j
            if {![info exists ::owner($key)]} {
                set ::owner($key) $net
            } elseif {$::owner($key) ne $net} {
                set ::owner($key) *
            }
        }
    }
    if {$layer eq "m4"} {
        for {set bx [expr {int(floor($x1 / 4.0))}]} {$bx <= int(floor($x2 / 4.0))} {incr bx} {
            for {set by [expr {int(floor($y1 / 4.0))}]} {$by <= int(floor($y2 / 4.0))} {incr by} {
                lappend ::bucket($bx,$by) [list $net $x1 $y1 $x2 $y2]
            }
        }
    }
}

proc m4_clear {net x1 y1 x2 y2} {
    set space [dict get $::spacing m4]
    for {set bx [expr {int(floor(($x1 - $space) / 4.0))}]} {$bx <= int(floor(($x2 + $space) / 4.0))} {incr bx} {
        for {set by [expr {int(floor(($y1 - $space) / 4.0))}]} {$by <= int(floor(($y2 + $space) / 4.0))} {incr by} {
            if {![info exists ::bucket($bx,$by)]} continue
            foreach shape $::bucket($bx,$by) {
                lassign $shape other bx1 by1 bx2 by2
                if {$other eq $net} continue
                set dx [expr {max($bx1 - $x2, $x1 - $bx2, 0)}]
                set dy [expr {max($by1 - $y2, $y1 - $by2, 0)}]
                if {hypot($dx, $dy) < $space - 1e-6} { return 0 }
            }
        }
    }
    return 1
}

# Terminals to route, on Metal3 or Metal4
proc pin {net layer x1 y1 x2 y2} {
    lappend ::pins [list $net $layer $x1 $y1 $x2 $y2]
}

proc pin_rect {net layer rect} {
    pin $net $layer {*}$rect
}

proc pin_point {net layer x y} {
    pin $net $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc clamp {value low high} {
    if {$low > $high} { return [expr {($low + $high) / 2.0}] }
    return [expr {min(max($value, $low), $high)}]
}

# Each pin gets the nearest free grid node, joined to it by a short Metal4 jog
# (and a Via3 from Metal3), before any net is routed, so no route covers a pin.
proc pin_access {pin} {
    lassign $pin net layer x1 y1 x2 y2
    set reach 0.7
    set best {}
    for {set i [expr {int(ceil(($x1 - $reach) / $::grid))}]} {$i * $::grid <= $x2 + $reach} {incr i} {
        for {set j [expr {int(ceil(($y1 - $reach) / $::grid))}]} {$j * $::grid <= $y2 + $reach} {incr j} {
            set key 4,$i,$j
            if {[info exists ::owner($key)] && $::owner($key) ne $net} continue
            if {[info exists ::access($key)] && $::access($key) ne $net} continue
            set nx [node_x $i]
            set ny [node_x $j]
            set px [clamp $nx [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
            set py [clamp $ny [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]]
            set jx1 [expr {min($px, $nx) - 0.2}]
            set jy1 [expr {min($py, $ny) - 0.2}]
            set jx2 [expr {max($px, $nx) + 0.2}]
            set jy2 [expr {max($py, $ny) + 0.2}]
            if {![m4_clear $net $jx1 $jy1 $jx2 $jy2]} continue
            set cost [expr {abs($px - $nx) + abs($py - $ny) + 0.01 * hypot($nx - ($x1 + $x2) / 2.0, $ny - ($y1 + $y2) / 2.0)}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $i $j $px $py $jx1 $jy1 $jx2 $jy2]
            }
        }
    }
    if {$best eq ""} {
        fail "no free grid node near the $net pin at ($x1 $y1 $x2 $y2)"
    }
    lassign $best - i j px py jx1 jy1 jx2 jy2
    if {$layer eq "m3"} {
        via $net $px $py 3 4
    }
    rect m4 $net $jx1 $jy1 $jx2 $jy2
    set ::access(4,$i,$j) $net
    return [list $i $j]
}

proc passable {net key} {
    if {[info exists ::access($key)]} {
        return [expr {$::access($key) eq $net}]
    }
    return [expr {![info exists ::owner($key)] || $::owner($key) eq $net}]
}

# Connect the nodes of one net: grow a tree from the first, each time by the
# cheapest path to a node not yet reached. A step against a layer's direction
# costs 2 and a via 3.
proc route_net {net nodes} {
    set i1 [lindex $nodes 0 0]; set i2 $i1
    set j1 [lindex $nodes 0 1]; set j2 $j1
    foreach n $nodes {
        lassign $n i j
        set i1 [expr {min($i1, $i)}]; set i2 [expr {max($i2, $i)}]
        set j1 [expr {min($j1, $j)}]; set j2 [expr {max($j2, $j)}]
    }
    set margin 30
    set i1 [expr {max($i1 - $margin, 1)}]
    set j1 [expr {max($j1 - $margin, 1)}]
    set limit [expr {int(($::size - 0.5) / $::grid)}]
    set i2 [expr {min($i2 + $margin, $limit)}]
    set j2 [expr {min($j2 + $margin, $limit)}]

    set tree [list 4,[lindex $nodes 0 0],[lindex $nodes 0 1]]
    set targets [dict create]
    foreach n [lrange $nodes 1 end] {
        dict set targets 4,[lindex $n 0],[lindex $n 1] 1
    }
    while {[dict size $targets]} {
        array unset ::cost
        array unset ::back
        set queue [dict create 0 $tree]
        foreach key $tree { set ::cost($key) 0 }
        set found ""
        set level 0
        while {$found eq "" && [dict size $queue]} {
            if {![dict exists $queue $level]} { incr level; continue }
            set batch [dict get $queue $level]
            dict unset queue $level
            foreach key $batch {
                if {$::cost($key) < $level} continue
                if {[dict exists $targets $key]} { set found $key; break }
                lassign [split $key ,] l i j
                set up [expr {$l == 4 ? 1 : 2}]
                set across [expr {$l == 4 ? 2 : 1}]
                set steps [list $l,$i,[expr {$j + 1}] $up $l,$i,[expr {$j - 1}] $up \
                    $l,[expr {$i + 1}],$j $across $l,[expr {$i - 1}],$j $across [expr {9 - $l}],$i,$j 3]
                foreach {next step} $steps {
                    lassign [split $next ,] - ni nj
                    if {$ni < $i1 || $ni > $i2 || $nj < $j1 || $nj > $j2} continue
                    if {![passable $net $next]} continue
                    set total [expr {$level + $step}]
                    if {[info exists ::cost($next)] && $::cost($next) <= $total} continue
                    set ::cost($next) $total
                    set ::back($next) $key
                    dict lappend queue $total $next
                }
            }
            incr level
        }
        if {$found eq ""} {
            lassign [split [lindex [dict keys $targets] 0] ,] - i j
            fail "no route for $net to ([node_x $i] [node_x $j])"
        }
        set path [list $found]
        while {[info exists ::back([lindex $path end])]} {
            lappend path $::back([lindex $path end])
        }
        draw_path $net $path
        lappend tree {*}$path
        dict unset targets $found
    }
}

proc draw_path {net path} {
    set run [list [lindex $path 0]]
    foreach key [lrange $path 1 end] {
        lassign [split [lindex $run end] ,] l i j
        lassign [split $key ,] nl ni nj
        if {$nl != $l} {
            draw_run $net $run
            via $net [node_x $i] [node_x $j] 4 5
            set run [list $key]
        } else {
            lappend run $key
        }
    }
    draw_run $net $run
}

# Straight stretches of a run
proc draw_run {net run} {
    if {[llength $run] < 2} return
    set points {}
    set heading ""
    set last ""
    foreach key $run {
        lassign [split $key ,] l i j
        if {$last ne ""} {
            lassign $last - pi pj
            set step [expr {$i != $pi ? "x" : "y"}]
            if {$heading ne "" && $step ne $heading} {
                lappend points $pi $pj
            }
            set heading $step
        } else {
            lappend points $i $j
        }
        set last [list $l $i $j]
    }
    lappend points [lindex $last 1] [lindex $last 2]
    draw_wire m$l $net $::track {*}[lmap value $points {node_x $value}]
}

proc route_all {} {
    set access [dict create]
    foreach pin $::pins {
        dict lappend access [lindex $pin 0] [pin_access $pin]
    }
    set order {}
    dict for {net nodes} $access {
        set is [lmap n $nodes {lindex $n 0}]
        set js [lmap n $nodes {lindex $n 1}]
        set span [expr {[tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is] + [tcl::mathfunc::max {*}$js] - [tcl::mathfunc::min {*}$js]}]
        lappend order [list $span $net]
    }
    foreach entry [lsort -integer -decreasing -index 0 $order] {
        set net [lindex $entry 1]
        set nodes [lsort -unique [dict get $access $net]]
        if {[llength $nodes] > 1} {
            route_net $net $nodes
        }
    }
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
    box [fine_grid $x] [fine_grid $y] [fine_grid $x] [fine_grid $y]
    getcell $cell child 0 0
}

set mos_models {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}
set mos_cells [dict create]

# A MOS device drawn as one or more equal parts, centred at the given points.
# The netlist's ng is shared among the parts and sets the finger width.
proc mos_cell {key parts} {
    set model [expect_model $key $::mos_models]
    set count [expr {int([param $key ng 1])}]
    if {$count % $parts} {
        fail "[where $key]: $key has ng=$count, which does not split into $parts parts"
    }
    set fingers [expr {$count / $parts}]
    set finger [even [expr {[microns [param $key w]] / $count}]]
    if {$finger > 10.0 + 1e-9} {
        fail "[where $key]: $key has fingers of ${finger}u, over the kit's 10u"
    }
    set length [microns [param $key l]]
    set guard [expr {$model eq "sg13_hv_pmos"}]
    if {![dict exists $::mos_cells $key]} {
        dict set ::mos_cells $key [generate $model [dict create w $finger l $length nf $fingers guard $guard]]
    }
    return [list [dict get $::mos_cells $key] $fingers $finger $guard]
}

proc mos_width {key {parts 1}} {
    lassign [cell_box [lindex [mos_cell $key $parts] 0]] x1 - x2
    load lna_feedback
    return [expr {$x2 - $x1}]
}

proc mos {key centres} {
    lassign [mos_cell $key [llength $centres]] cell fingers finger guard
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
proc resistor {key segments x y pitch {flip 0}} {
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
        foreach sign {1 -1} {
            set ey [expr {$y + $sign * [lindex $top 1]}]
            box [fine_grid [expr {$cx - 0.2}]] [fine_grid [expr {$ey - 0.2}]] [fine_grid [expr {$cx + 0.2}]] [fine_grid [expr {$ey + 0.2}]]
            paint m2
        }
        lappend ends [list [list $cx [expr {$y + [lindex $top 1]}]] [list $cx [expr {$y - [lindex $top 1]}]]]
    }
    set nodes [dict get $::devices $key nodes]
    if {$flip} {
        set nodes [list [lindex $nodes 1] [lindex $nodes 0] {*}[lrange $nodes 2 end]]
    }
    return [dict create key $key ends $ends width $width length $length nodes $nodes]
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
    # a route beside a plate keeps the 0.6 um that M5.f asks beside wide lines
    occupy m5 [lindex [dict get $::devices $key nodes] 1] [expr {$x - 0.4}] [expr {$y - 0.4}] \
        [expr {$x + $size_x + 0.4}] [expr {$y + $size_y + 0.4}]
    occupy m4 * $x $y [expr {$x + $size_x}] [expr {$y + $size_y}]
    return [dict create key $key x1 $x y1 $y x2 [expr {$x + $size_x}] y2 [expr {$y + $size_y}] \
        cx $cx cy $cy top_x [expr {$width / 2.0 - 0.2}] top_y [expr {$length / 2.0 - 0.2}] \
        nodes [dict get $::devices $key nodes]]
}

# Pin access

proc net_of {info index} {
    return [lindex [dict get $info nodes] $index]
}

# Straps on Metal3 over a MOS part: the gate row above the fingers, drain
# and source across the fingers.  Returns the three straps as rectangles.
proc mos_straps {part {height 0.3}} {
    dict with part {}
    set gate_net [lindex $nodes 1]
    set drain_net [lindex $nodes 0]
    set source_net [lindex $nodes 2]
    set half [expr {$height / 2.0}]
    if {$finger >= 2.0} {
        set offset [expr {$finger / 4.0}]
    } else {
        set offset 0
    }

    # The kit's gate pads are too small for M2.d, so each grows upward,
    # clear of the source and drain strips below. Via2 areas are 0.3 um wide:
    # Magic's cut generator drops the cut from some areas of exactly 0.2 um.
    set top [expr {$gate_y + 0.3}]
    set bottom [expr {2 * $y - $gate_y}]
    foreach gx $gates {
        rect m2 $gate_net [expr {$gx - 0.15}] $gate_y [expr {$gx + 0.15}] [expr {$gate_y + 0.5}]
        rect m2 $gate_net [expr {$gx - 0.15}] [expr {$bottom - 0.5}] [expr {$gx + 0.15}] $bottom
        box [fine_grid [expr {$gx - 0.15}]] [fine_grid [expr {$top - 0.145}]] [fine_grid [expr {$gx + 0.15}]] [fine_grid [expr {$top + 0.145}]]
        paint via2
    }
    set g [list [expr {[lindex $gates 0] - 0.2}] [expr {$top - 0.2}] [expr {[lindex $gates end] + 0.2}] [expr {$top + 0.2}]]
    rect m3 $gate_net {*}$g

    set result [dict create G $g]
    foreach kind {D S} net [list $drain_net $source_net] sign {1 -1} parity {0 1} {
        set y [expr {$y + $sign * $offset}]
        if {$offset == 0 && $fingers == 1} {
            set y [dict get $part y]
        }
        set xs {}
        set k 0
        foreach sx $strips {
            if {$k % 2 == $parity} {
                lappend xs $sx
                if {$offset == 0} {
                    set outward [expr {$kind eq "D" ? -1 : 1}]
                    rect m2 $net [expr {$sx - 0.1 * $outward}] [expr {$y - 0.22}] [expr {$sx + 0.25 * $outward}] [expr {$y + 0.22}]
                }
                box [fine_grid [expr {$sx - 0.15}]] [fine_grid [expr {$y - $half + 0.005}]] [fine_grid [expr {$sx + 0.15}]] [fine_grid [expr {$y + $half - 0.005}]]
                paint via2
            }
            incr k
        }
        set r [list [expr {[lindex $xs 0] - 0.2}] [expr {$y - max($half, 0.2)}] [expr {[lindex $xs end] + 0.2}] [expr {$y + max($half, 0.2)}]]
        rect m3 $net {*}$r
        dict set result $kind $r
        set y [dict get $part y]
    }
    return $result
}

# The n-well ring of a PMOS part, brought out below the ring on Metal3.
proc mos_body {part} {
    dict with part {}
    set net [lindex $nodes 3]
    rect m1 $net [expr {$x - 0.15}] [expr {$body_y - 0.75}] [expr {$x + 0.15}] $body_y
    via $net $x [expr {$body_y - 0.6}] 1 3
    return [list $x [expr {$body_y - 0.6}]]
}

# npn13G2 terminals: base to the left, collector and emitter to the right.
proc npn_pins {info} {
    dict with info {}
    set collector [lindex $nodes 0]
    set base [lindex $nodes 1]
    set emitter [lindex $nodes 2]
    if {$count == 1} {
        set cy [expr {$y + 1.13}]
    } else {
        set cy [expr {$y + 1.24}]
    }
    set by [expr {$y - 1.14}]
    set ring [expr {$right + 2.425}]
    return [dict create cy $cy by $by ey [expr {$y - 0.0075}] \
        base_x [expr {$x - 3.75}] out_x [expr {$ring + 0.45}] right $right \
        collector $collector base $base emitter $emitter]
}

proc npn_base {info x} {
    set p [npn_pins $info]
    set y [dict get $p by]
    rect m1 [dict get $p base] $x [expr {$y - 0.12}] [expr {[dict get $info x] - 0.9}] [expr {$y + 0.12}]
    net_label [dict get $p base] m1 [expr {[dict get $info x] - 1.2}] $y
    via [dict get $p base] $x $y 1 3
    return [list $x $y]
}

proc npn_collector {info x} {
    set p [npn_pins $info]
    set y [dict get $p cy]
    rect m1 [dict get $p collector] [expr {[dict get $p right] - 0.5}] [expr {$y - 0.12}] $x [expr {$y + 0.12}]
    net_label [dict get $p collector] m1 [expr {[dict get $p right] + 0.3}] $y
    via [dict get $p collector] $x $y 1 3
    return [list $x $y]
}

proc npn_emitter {info x} {
    set p [npn_pins $info]
    set y [dict get $p ey]
    rect m2 [dict get $p emitter] [expr {[dict get $p right] - 0.5}] [expr {$y - 0.7775}] $x [expr {$y + 0.7775}]
    net_label [dict get $p emitter] m2 [expr {[dict get $p right] + 0.3}] $y
    via [dict get $p emitter] $x $y 2 3
    return [list $x $y]
}

# Resistor ends: segment k of a chain, top or bottom, on Metal3.
proc res_end {info k side {upper 3}} {
    set net [res_net $info $k $side]
    lassign [lindex [dict get $info ends] $k [expr {$side eq "top" ? 0 : 1}]] x y
    box [fine_grid [expr {$x - 0.15}]] [fine_grid [expr {$y - 0.14}]] [fine_grid [expr {$x + 0.15}]] [fine_grid [expr {$y + 0.14}]]
    paint via2
    rect m3 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$upper > 3} {
        via $net $x $y 3 $upper
    }
    return [list $x $y]
}

# Metal2 head of a single-segment resistor, top or bottom, as a rectangle
proc res_head {info side} {
    lassign [lindex [dict get $info ends] 0 [expr {$side eq "top" ? 0 : 1}]] x y
    set half [expr {[dict get $info width] / 2.0 - 0.07}]
    return [list [expr {$x - $half}] [expr {$y - 0.185}] [expr {$x + $half}] [expr {$y + 0.185}]]
}

# Tap on a resistor end for RF and supply current: the head's Metal1 is
# carried out by reach, away from the body, so that via arrays there and over
# the head take the current up to Metal3 past the kit's single row of Via1.
# Returns the Metal3 rectangle.
proc res_tap {info side reach} {
    set net [res_net $info 0 $side]
    lassign [res_head $info $side] x1 y1 x2 y2
    if {$side eq "top"} {
        rect m1 $net [expr {$x1 - 0.05}] [expr {$y1 + 0.04}] [expr {$x2 + 0.05}] [expr {$y2 + $reach}]
        via_area $net 1 2 $x1 [expr {$y2 + 0.25}] $x2 [expr {$y2 + $reach}]
        set box [list $x1 $y1 $x2 [expr {$y2 + $reach}]]
    } else {
        rect m1 $net [expr {$x1 - 0.05}] [expr {$y1 - $reach}] [expr {$x2 + 0.05}] [expr {$y2 - 0.04}]
        via_area $net 1 2 $x1 [expr {$y1 - $reach}] $x2 [expr {$y1 - 0.25}]
        set box [list $x1 [expr {$y1 - $reach}] $x2 $y2]
    }
    via_area $net 2 3 {*}$box
    return $box
}

# A chain's first segment ends at the first node on top; segments alternate.
proc res_net {info k side} {
    set count [llength [dict get $info ends]]
    if {$k == 0 && $side eq "top"} { return [lindex [dict get $info nodes] 0] }
    if {$k == $count - 1 && (($count % 2 == 1 && $side eq "bottom") || ($count % 2 == 0 && $side eq "top"))} {
        return [lindex [dict get $info nodes] 1]
    }
    return "[dict get $info key]_joint"
}

# Series segments joined alternately at the bottom and the top on Metal2.
proc res_chain {info} {
    set ends [dict get $info ends]
    for {set k 0} {$k < [llength $ends] - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $ends $k $side] x1 y
        lassign [lindex $ends [expr {$k + 1}] $side] x2
        rect m2 "[dict get $info key]_joint" [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

proc res_first {info} { return [res_end $info 0 top] }
proc res_last {info} {
    set count [llength [dict get $info ends]]
    return [res_end $info [expr {$count - 1}] [expr {$count % 2 == 1 ? "bottom" : "top"}]]
}

# Resistor ends as pins
proc res_pins {info} {
    res_chain $info
    foreach end [list [res_first $info] [res_last $info]] index {0 1} {
        pin_point [lindex [dict get $info nodes] $index] m3 {*}$end
    }
}

# Single-segment resistors in a row, joined end to end on Metal2. The one at
# chain index k is drawn flipped when k is odd, so that the shared ends
# alternate bottom and top.
proc res_series {infos start} {
    for {set k 0} {$k < [llength $infos] - 1} {incr k} {
        set side [expr {($start + $k) % 2 == 0 ? 1 : 0}]
        set info [lindex $infos $k]
        set net [lindex [dict get $::devices [dict get $info key] nodes] 1]
        lassign [lindex [dict get $info ends] 0 $side] x1 y
        lassign [lindex [dict get [lindex $infos [expr {$k + 1}]] ends] 0 $side] x2
        rect m2 $net [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

proc res_pin {info side} {
    pin_point [res_net $info 0 $side] m3 {*}[res_end $info 0 $side]
}

# MOS straps and well ties as pins
proc mos_pins {part} {
    set straps [mos_straps $part]
    set nodes [dict get $part nodes]
    foreach kind {D G S} index {0 1 2} {
        pin_rect [lindex $nodes $index] m3 [dict get $straps $kind]
    }
    if {[dict get $part guard]} {
        pin_point [lindex $nodes 3] m3 {*}[mos_body $part]
    }
    return $straps
}

# npn13G2 terminals as pins
proc npn_terminals {info} {
    set p [npn_pins $info]
    set base_x [dict get $p base_x]
    set emitter_x [expr {ceil([dict get $p out_x] / $::grid) * $::grid}]
    pin_point [dict get $p base] m3 {*}[npn_base $info $base_x]
    pin_point [dict get $p emitter] m3 {*}[npn_emitter $info $emitter_x]
    pin_point [dict get $p collector] m3 {*}[npn_collector $info [expr {$emitter_x + 2 * $::grid}]]
}

# Routing grid
proc on_grid {value} {
    return [expr {round($value / $::grid) * $::grid}]
}

# Top plate on TopMetal2 through a TopVia2 array, bottom plate brought out on Metal5.
proc cap_top {info {strip 20.0}} {
    dict with info {}
    set net [lindex $nodes 0]
    set half [expr {min($strip / 2.0, $top_x - 0.5)}]
    set plate [list [expr {$cx - $half}] [expr {$cy - $top_y + 0.5}] [expr {$cx + $half}] [expr {$cy + $top_y - 0.5}]]
    via_area $net 6 7 {*}$plate
    return $plate
}

proc cap_bottom {info x1 y1 x2 y2} {
    rect m5 [lindex [dict get $info nodes] 1] $x1 $y1 $x2 $y2
}

# Same-net shapes on a routing layer that nearly touch are bridged, since
# the deck's space rule holds within a net as well.
proc bridge_gaps {} {
    set groups [dict create]
    foreach shape $::shapes {
        lassign $shape layer net
        if {$layer in {m4 m5}} {
            dict lappend groups "$layer $net" [lrange $shape 2 end]
        }
    }
    dict for {group rects} $groups {
        lassign $group layer net
        set space [dict get $::spacing $layer]
        set count [llength $rects]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $rects $j] bx1 by1 bx2 by2
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
                if {hypot($dx, $dy) >= $space - 1e-6 || ($dx == 0 && $dy == 0)} continue
                set x1 [expr {min(max($ax1, $bx1), min($ax2, $bx2))}]
                set x2 [expr {max(max($ax1, $bx1), min($ax2, $bx2))}]
                set y1 [expr {min(max($ay1, $by1), min($ay2, $by2))}]
                set y2 [expr {max(max($ay1, $by1), min($ay2, $by2))}]
                if {$x2 - $x1 < 0.2} {
                    set mid [expr {($x1 + $x2) / 2.0}]
                    set x1 [expr {$mid - 0.1}]
                    set x2 [expr {$mid + 0.1}]
                }
                if {$y2 - $y1 < 0.2} {
                    set mid [expr {($y1 + $y2) / 2.0}]
                    set y1 [expr {$mid - 0.1}]
                    set y2 [expr {$mid + 0.1}]
                }
                rect $layer $net $x1 $y1 $x2 $y2
            }
        }
    }
}

# Same-layer shapes of different nets must keep their spacing.
proc check_shapes {} {
    set count [llength $::shapes]
    set errors 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax1 ay1 ax2 ay2
        set space [dict get $::spacing $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other net2 bx1 by1 bx2 by2
            if {$other ne $layer || $net2 eq $net} continue
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
            if {hypot($dx, $dy) < $space - 1e-6} {
                puts stderr "conflict on $layer: $net ($ax1 $ay1 $ax2 $ay2) and $net2 ($bx1 $by1 $bx2 $by2)"
                incr errors
            }
        }
    }
    if {$errors} {
        fail "$errors wiring conflicts"
    }
}

proc main {} {
    global devices
    gds readonly true
    cellname create lna_feedback
    load lna_feedback

    # Capacitors
    set margin 2.5
    set right [expr {$::size - 2.5}]
    set cf [capacitor cf $margin $margin]
    set cin1 [capacitor cin_1 $margin [expr {[dict get $cf y2] + 1.2}]]
    set cin2 [capacitor cin_2 $margin [expr {[dict get $cin1 y2] + 0.6}]]
    set cout [capacitor cout [expr {$right - [cap_span cout]}] $margin]
    set y [expr {[dict get $cout y2] + 1.2}]
    set cdec1 [capacitor cdec_1 [expr {$right - [cap_span cdec_1]}] $y]
    set cdec2 [capacitor cdec_2 [expr {$right - [cap_span cdec_2]}] [expr {[dict get $cdec1 y2] + 0.6}]]
    set css [capacitor css [expr {[dict get $cdec1 x1] - 1.2 - [cap_span css]}] $y]

    # Gain stage
    set q1 {}
    foreach key {q1a q1b q1c} y {6.0 13.5 21.0} {
        lappend q1 [npn $key 76.0 $y]
    }
    set q2 [npn q2 104.0 6.0]
    set rl [resistor rl 1 104.0 15.0 3]
    set rc2 [resistor rc2 1 112.0 15.0 3]
    set rf [resistor rf 1 64.0 47.0 3]
    set rser [resistor rser 1 114.0 47.0 3]

    # Sink mirror row, common centroid with a dummy at each end
    set row {mfd1}
    for {set k 1} {$k <= 10} {incr k} { lappend row mf1_$k }
    lappend row mf0
    for {set k 11} {$k <= 20} {incr k} { lappend row mf1_$k }
    lappend row mfd2
    set sink {}
    set x 72.5
    foreach key $row {
        lappend sink {*}[mos $key [list [list $x 35.0]]]
        set x [expr {$x + 2.4}]
    }

    # Substrate ring
    set size $::size
    set ring 0.8
    foreach {x1 y1 x2 y2} [list 0.4 0.4 [expr {$size - 0.4}] 1.2 \
                               0.4 [expr {$size - 1.2}] [expr {$size - 0.4}] [expr {$size - 0.4}] \
                               0.4 0.4 1.2 [expr {$size - 0.4}] \
                               [expr {$size - 1.2}] 0.4 [expr {$size - 0.4}] [expr {$size - 0.4}]] {
        box $x1 $y1 $x2 $y2
        paint ptapc
        lappend ::shapes [list m1 GND $x1 $y1 $x2 $y2]
    }

    # Q1 emitters into a GND bar on Metal2 and Metal3, tied to the ring
    # through a Metal1 foot
    set gnd_x1 94.0
    set gnd_x2 97.2
    rect m1 GND $gnd_x1 0.4 $gnd_x2 2.4
    via_area GND 1 2 $gnd_x1 0.4 $gnd_x2 2.4
    rect m2 GND $gnd_x1 0.4 $gnd_x2 30.5
    via_area GND 2 3 $gnd_x1 0.4 $gnd_x2 30.5
    foreach q $q1 {
        set y [dict get $q y]
        rect m2 GND [expr {[dict get $q right] - 0.5}] [expr {$y - 0.785}] $gnd_x2 [expr {$y + 0.77}]
    }

    # c1: Q1 collectors and Q2 base on Metal1 pads, joined by a column on
    # Metal2 and Metal3 that also meets RL's lower end
    set c1_x1 97.6
    set c1_x2 100.6
    foreach q $q1 {
        set y [dict get $q y]
        rect m1 c1 [expr {[dict get $q right] - 0.5}] [expr {$y + 1.02}] $c1_x2 [expr {$y + 3.3}]
        via_area c1 1 2 $c1_x1 [expr {$y + 1.02}] $c1_x2 [expr {$y + 3.3}]
    }
    set q1_mid [lindex $q1 [expr {[llength $q1] / 2}]]
    set base [expr {[dict get $q2 y] - 1.26}]
    rect m1 c1 $c1_x1 2.8 [expr {[dict get $q2 x] - 1.15}] 6.6
    rect m1 c1 [expr {[dict get $q2 x] - 1.4}] $base [expr {[dict get $q2 x] - 0.7}] [expr {$base + 0.24}]
    via_area c1 1 2 $c1_x1 2.8 $c1_x2 6.6
    net_label c1 m1 [expr {$c1_x1 - 1.0}] [expr {[dict get $q1_mid y] + 2.2}]
    lassign [res_tap $rl bottom 1.6] hx1 hy1 hx2 hy2
    set c1_top [expr {max([dict get [lindex $q1 end] y] + 3.3, $hy2)}]
    via_area c1 2 3 $c1_x1 2.8 $c1_x2 $c1_top
    rect m3 c1 $c1_x1 $hy1 $hx2 $hy2
    rect m2 c1 $c1_x2 $hy1 $hx1 $hy2

    # b1: Q1 bases to a column of via arrays beside the devices, up to
    # TopMetal2, and across on TopMetal2 to the capacitor top plates
    set b1_x1 69.0
    set b1_y1 2.7
    set b1_y2 [expr {[dict get [lindex $q1 end] y] + 0.7}]

    # Q1's emitter bars on Metal2 start 0.925 um left of the device's x, inside
    # the kit's cell. The column stops 0.24 um short of them, the space M2.e
    # asks beside a wide line.
    set b1_x2 [expr {[dict get [lindex $q1 0] x] - 0.925 - 0.24}]

    foreach q $q1 {
        set y [dict get $q y]
        rect m1 b1 [expr {$b1_x2 - 0.25}] [expr {$y - 1.26}] [expr {[dict get $q x] - 0.7}] [expr {$y - 1.02}]
    }
    via_area b1 1 7 $b1_x1 $b1_y1 $b1_x2 $b1_y2
    net_label b1 m1 [expr {$b1_x2 - 0.3}] [expr {[dict get $q1_mid y] - 1.14}]
    set plates {}
    foreach c [list $cf $cin1 $cin2] {
        lappend plates [cap_top $c]
    }
    lassign [lindex $plates 0] px1 py1 px2 py2
    rect m7 b1 $px1 $py1 $b1_x2 $b1_y2
    lassign [lindex $plates end] - - - top
    rect m7 b1 $px1 $py1 $px2 $top

    # RFIN: input plates on Metal5, label at the left edge
    cap_bottom $cin1 [dict get $cin1 x1] [dict get $cin1 y2] [dict get $cin1 x2] [dict get $cin2 y1]
    port_label RFIN m5 0.4 [expr {[dict get $cin1 cy] - 5}] [dict get $cin1 x1] [expr {[dict get $cin1 cy] + 5}]

    # vc2: Q2 collector pad up to RC2's lower end on Metal2
    set y [dict get $q2 y]
    lassign [res_tap $rc2 bottom 1.6] hx1 hy1 hx2 hy2
    rect m1 vc2 [expr {$hx1 - 3.5}] [expr {$y + 1.02}] [dict get $q2 right] [expr {$y + 3.3}]
    via_area vc2 1 2 [expr {$hx1 - 0.3}] [expr {$y + 1.1}] [expr {$hx2 + 0.3}] [expr {$y + 3.3}]
    rect m2 vc2 $hx1 [expr {$y + 1.1}] $hx2 $hy2
    net_label vc2 m1 [expr {$hx1 - 1.5}] [expr {$y + 2.2}]

    # e2: Q2 emitter to a Metal4 column beside Q2, which meets the sink
    # drains, RSER's upper end, and a Metal5 trunk over to RF
    set e2_x1 119.6
    set e2_x2 123.6
    rect m2 e2 [expr {[dict get $q2 right] - 0.5}] [expr {$y - 0.785}] $e2_x2 [expr {$y + 0.77}]
    net_label e2 m2 [expr {[dict get $q2 right] + 0.3}] $y
    via_area e2 2 4 $e2_x1 [expr {$y - 3.0}] $e2_x2 [expr {$y + 3.5}]
    lassign [res_tap $rser top 2.0] sx1 sy1 sx2 sy2
    set trunk_y1 [expr {$sy2 - 1.8}]
    set trunk_y2 [expr {$trunk_y1 + 6.0}]
    rect m4 e2 $e2_x1 [expr {$y - 3.0}] $e2_x2 $trunk_y2
    via_area e2 3 4 $sx1 $sy1 $sx2 $sy2
    via_area e2 4 5 $sx1 $trunk_y1 $sx2 $sy2
    lassign [res_tap $rf top 2.0] fx1 fy1 fx2 fy2
    via_area e2 3 5 [expr {$fx1 - 0.27}] $fy1 [expr {$fx2 + 0.27}] $fy2
    rect m5 e2 [expr {$fx1 - 0.27}] $trunk_y1 $e2_x2 $trunk_y2
    via_area e2 4 5 $e2_x1 $trunk_y1 $e2_x2 $trunk_y2

    # o2: RSER's lower end down to a Metal5 bar into the output capacitor's plate
    lassign [res_tap $rser bottom 2.0] ox1 oy1 ox2 oy2
    via_area o2 3 5 $ox1 $oy1 [expr {$e2_x1 - 0.4}] $oy2
    cap_bottom $cout $ox1 $oy1 [expr {[dict get $cout x1] + 0.5}] $oy2

    # fb: RF's lower end down to a Metal5 bar into the feedback capacitor's plate
    lassign [res_tap $rf bottom 2.0] fx1 fy1 fx2 fy2
    via_area fb 3 5 [expr {$fx1 - 0.27}] $fy1 [expr {$fx2 + 0.27}] $fy2
    cap_bottom $cf [expr {[dict get $cf x2] - 0.5}] $fy1 [expr {$fx2 + 0.27}] $fy2

    # RFOUT: output plate on TopMetal2, label at the right edge
    lassign [cap_top $cout] x1 y1 x2 y2
    port_label RFOUT m7 $x2 [expr {($y1 + $y2) / 2 - 5}] [expr {$size - 0.4}] [expr {($y1 + $y2) / 2 + 5}]

    # Sink row straps: drains to e2, gates to gf, sources and dummies to GND
    set straps {}
    foreach part $sink key $row {
        dict set straps $key [mos_straps $part]
    }
    set first [dict get $straps mf1_1]
    set last [dict get $straps mf1_20]
    set mirror [dict get $straps mf0]
    lassign [dict get $first G] gx1 gy1
    lassign [dict get $last G] - - gx2 gy2
    rect m3 gf $gx1 $gy1 $gx2 $gy2
    foreach {from to} {mf1_1 mf1_10 mf1_11 mf1_20} {
        lassign [dict get $straps $from D] x1 y1
        lassign [dict get $straps $to D] - - x2 y2
        rect m3 e2 $x1 $y1 $x2 $y2
        via_area e2 3 4 $x1 $y1 $x2 $y2
    }
    lassign [dict get $straps mf1_1 D] x1 y1 - y2
    rect m4 e2 $x1 [expr {$y1 - 0.1}] $e2_x2 [expr {$y2 + 0.1}]
    lassign [dict get $mirror D] x1 y1 x2 y2
    rect m3 gf $x1 $y1 $x2 $gy1
    foreach key {mfd1 mfd2} {
        lassign [dict get $straps $key D] x1
        lassign [dict get $straps $key S] - y1 x2
        rect m3 GND $x1 $y1 $x2 $gy2
    }
    lassign [dict get $straps mfd1 S] x1 y1
    lassign [dict get $straps mfd2 S] - - x2 y2
    rect m3 GND $x1 $y1 $x2 $y2
    via_area GND 3 4 $gnd_x1 $y1 $gnd_x2 $y2
    via_area GND 3 4 $gnd_x1 27.0 $gnd_x2 30.5
    rect m4 GND $gnd_x1 27.0 $gnd_x2 $y2

    # Substrate tie under the whole sink row, for LU.b, joined to Q1's
    # GND bar where it crosses it
    lassign [dict get [lindex $sink 0] box] tie_x1
    lassign [dict get $straps mfd2 S] - sy1 tie_x2 -
    set tie_y 29.5
    substrate_tie $tie_x1 $tie_x2 $tie_y
    via_area GND 1 2 $gnd_x1 [expr {$tie_y - 0.4}] $gnd_x2 [expr {$tie_y + 0.4}]
    set tie_x [fine_grid [expr {$tie_x2 - 0.4}]]
    via GND $tie_x $tie_y 1 3
    rect m3 GND [expr {$tie_x - 0.2}] $tie_y [expr {$tie_x + 0.2}] $sy1

    # GND label on the ring
    port_label GND m1 [expr {$size / 2 - 5}] 0.4 [expr {$size / 2 + 5}] 1.2

    # Bias core, start-up and header control, in rows from the sink upward
    set rows {
        61.5 72.0 {mpa mpb mpc}
        76.0 72.0 {mpf msd mso mki mks}
        92.0 73.5 {mbd ms1 min mcd msu mkj mcl men mce mhn minb}
        105.0 135.5 {mbh mhp mhu mip mep}
        116.0 136.5 {mhl}
    }
    foreach {y x keys} $rows {
        foreach key $keys {
            set width [mos_width $key]
            set centre [on_grid [expr {$x + $width / 2.0}]]
            set part [lindex [mos $key [list [list $centre $y]]] 0]
            dict set small_straps $key [mos_pins $part]
            set x [expr {$centre + $width / 2.0 + 1.0}]
        }
        if {[dict get $devices [lindex $keys 0] model] ne "sg13_hv_pmos"} {
            set nmos_right [lindex [dict get $part box] 2]
        }
    }

    # PD buffer's p-side, right of the NMOS row
    set width [mos_width mipb]
    set centre [on_grid [expr {$nmos_right + 2.0 + $width / 2.0}]]
    set part [lindex [mos mipb [list [list $centre 92.0]]] 0]
    dict set small_straps mipb [mos_pins $part]

    # The core mirror's sources share one Metal3 bar, so that routing
    # resistance cannot unbalance the mirror.
    lassign [dict get $small_straps mpa S] x1 y1
    lassign [dict get $small_straps mpc S] - - x2 y2
    rect m3 vbias $x1 [expr {$y1 - 0.3}] $x2 [expr {$y2 + 0.3}]

    # Substrate tie above the NMOS row
    set tie_y 99.2
    substrate_tie 72.6 $nmos_right $tie_y
    via GND 74.2 $tie_y 1 3
    pin_point GND m3 74.2 $tie_y

    # Q1 and Q3 base chain: RB, then RB3 in two rows that fold back
    set pitch [expr {3 * $::grid}]
    set rb [resistor rb 1 73.5 109.0 $pitch]
    res_pin $rb top
    res_pin $rb bottom
    set lower {}
    set upper {}
    for {set k 1} {$k <= 30} {incr k} {
        set flip [expr {($k - 1) % 2}]
        if {$k <= 15} {
            lappend lower [resistor rb3_$k 1 [expr {73.5 + $k * $pitch}] 109.0 $pitch $flip]
        } else {
            lappend upper [resistor rb3_$k 1 [expr {73.5 + (31 - $k) * $pitch}] 122.0 $pitch $flip]
        }
    }
    res_series $lower 0
    res_series $upper 15

    # RB and the first RB3 meet at their upper ends, so both see one b3, and
    # RB's lower end reaches the b1 column on a Metal2 strap: Q1's base
    # current through any wire there would unbalance the mirror.
    lassign [res_head $rb top] x1 y1 - y2
    lassign [res_head [lindex $lower 0] top] - - x2
    rect m2 b3 $x1 $y1 $x2 $y2
    lassign [res_head $rb bottom] x1 y1 x2 y2
    rect m2 b1 $b1_x1 $b1_y2 [expr {$b1_x1 + 1.2}] $y2
    rect m2 b1 $b1_x1 $y1 $x2 $y2
    res_pin [lindex $lower 0] top
    res_pin [lindex $lower end] bottom
    res_pin [lindex $upper 0] bottom
    res_pin [lindex $upper end] top

    # Bipolar devices beside the chain
    foreach {key base_x y} {q3 110.6 109.0 qs 103.6 135.0} {
        set info [npn $key [expr {$base_x + 3.75}] $y]
        npn_terminals $info
        dict set bipolar $key $info
    }

    # Substrate ties between Q3 and QA, and above QB and QS, for LU.b. The
    # kit's npn13G2 rings have no contacts, so they do not count as ties.
    foreach {x1 x2 y} {111.0 117.7 115.7 76.7 110.7 140.5} {
        substrate_tie $x1 $x2 $y
        set tie_x [fine_grid [expr {$x2 - 0.4}]]
        via GND $tie_x $y 1 3
        pin_point GND m3 $tie_x $y
    }

    # Bias, start-up and enable resistors
    set x 73.5
    set rfr {}
    foreach k {1 2 3 4} {
        lappend rfr [resistor rfr_$k 1 $x 156.0 $pitch [expr {($k - 1) % 2}]]
        set x [expr {$x + $pitch}]
    }
    res_series $rfr 0
    res_pin [lindex $rfr 0] top
    res_pin [lindex $rfr end] top
    set x [expr {$x + $::grid}]
    foreach {key segments flip} {rp 1 1 rsn 1 0 rse 1 0 rks 3 0 ren 6 0 rss 1 0 renb 6 0} {
        set info [resistor $key $segments $x 156.0 $pitch $flip]
        res_pins $info
        dict set bias_resistors $key $info
        set x [expr {$x + $segments * $pitch + $::grid}]
    }

    # PTAT core above the resistor row: QB as eight devices of Nx=4 and QA as
    # two of Nx=1 in three rows, on a substrate tie for LU.b
    set core_tie 168.6
    foreach {row keys} {190.5 {qb_1 qb_2 qb_3} 181.8 {qb_4 qb_5 qb_6} 173.1 {qb_7 qb_8 qa_1 qa_2}} {
        set x 78.2
        foreach key $keys {
            set info [npn $key $x $row]
            npn_terminals $info
            set x [expr {$x + ([dict get $info count] == 1 ? 10.6 : 16.2)}]
        }
    }
    substrate_tie 72.6 131.0 $core_tie
    via_area GND 1 2 72.8 [expr {$core_tie - 0.4}] 73.8 [expr {$core_tie + 0.4}]
    rect m2 GND 72.8 [expr {$core_tie - 0.4}] 73.8 [expr {$size - 0.45}]
    via_area GND 1 2 72.8 [expr {$size - 1.15}] 73.8 [expr {$size - 0.45}]

    # RP sets the PTAT current, so its upper end reaches the tie and the ring
    # on a strap of its own. QB's emitters are routed to its lower end.
    set rp [dict get $bias_resistors rp]
    lassign [res_head $rp top] x1 y1 x2 y2
    rect m2 GND [expr {$x1 - 0.3}] $y1 [expr {$x2 + 0.3}] [expr {$core_tie + 0.4}]
    via_area GND 1 2 [expr {$x1 - 0.3}] [expr {$core_tie - 0.4}] [expr {$x2 + 0.3}] [expr {$core_tie + 0.4}]

    # Bias loop: RR in two rows that fold back beside QS, the pair, its loads
    # and the reference mirror between the bias rows and the decoupling
    # capacitors, and RSF beside Q1's collector, so that c1 carries no long wire
    set rr {}
    for {set k 1} {$k <= 16} {incr k} {
        set flip [expr {($k - 1) % 2}]
        if {$k <= 8} {
            lappend rr [resistor rr_$k 1 [expr {114.2 + ($k - 1) * $pitch}] 123.0 $pitch $flip]
        } else {
            lappend rr [resistor rr_$k 1 [expr {114.2 + (16 - $k) * $pitch}] 134.0 $pitch $flip]
        }
    }
    res_series [lrange $rr 0 7] 0
    res_series [lrange $rr 8 end] 8
    foreach index {0 7 8 end} {
        res_pin [lindex $rr $index] top
    }

    foreach {y x keys} {126.0 137.5 {ma mb mnt} 136.8 137.5 {mpr mla mlb} 134.5 77.0 {mnr mns}} {
        foreach key $keys {
            set width [mos_width $key]
            set centre [on_grid [expr {$x + $width / 2.0}]]
            set part [lindex [mos $key [list [list $centre $y]]] 0]
            mos_pins $part
            set x [expr {$centre + $width / 2.0 + 1.6}]
            if {$x > 160.0} {
                fail "the bias loop row at y = $y runs into the decoupling capacitors (x = $x)"
            }
            puts "bias loop: $key at ($centre, $y), [format %.2f $width] um wide"
        }
    }
    set tie_y 120.6
    substrate_tie 137.5 159.5 $tie_y
    via GND 159.1 $tie_y 1 3
    pin_point GND m3 159.1 $tie_y

    set rsf [resistor rsf 1 128.5 24.0 $pitch]
    res_pins $rsf

    # Header, four rows of one part each, with 2 um straps for the supply current
    set mh_x 172.2
    set mh [mos mh [list [list $mh_x 149.5] [list $mh_x 163.0] [list $mh_x 176.5] [list $mh_x 190.0]]]
    foreach part $mh {
        lappend mh_pins [mos_straps $part 2.0]
    }

    # Header rows joined by Metal4 buses: VCC on the left, vcore on the right
    foreach part $mh pins $mh_pins {
        lassign [mos_body $part] bx by
        lassign [dict get $pins S] - sy1 - sy2
        draw_wire m3 VCC 0.4 $bx $by $bx [expr {($sy1 + $sy2) / 2}]
    }
    set hg_x [expr {[dict get $css x1] - 0.2}]
    set vcc_x1 [expr {$hg_x + 1.0}]
    set vcc_x2 [expr {$vcc_x1 + 3.0}]
    set vcore_x1 [expr {$size - 4.8}]
    set vcore_x2 [expr {$size - 1.8}]
    foreach pins $mh_pins {
        lassign [dict get $pins S] x1 y1 x2 y2
        rect m3 VCC $vcc_x1 $y1 $x2 $y2
        via_area VCC 3 4 $vcc_x1 $y1 $vcc_x2 $y2
        lappend vcc_ys $y1 $y2
        lassign [dict get $pins D] x1 y1 x2 y2
        rect m3 vcore $x1 $y1 $vcore_x2 $y2
        via_area vcore 3 4 $vcore_x1 $y1 $vcore_x2 $y2
        lappend vcore_ys $y1 $y2
        lassign [dict get $pins G] x1 y1 x2 y2
        rect m3 hg [expr {$hg_x - 0.3}] $y1 $x2 $y2
        via hg $hg_x [expr {($y1 + $y2) / 2}] 3 4
        lappend hg_ys [expr {($y1 + $y2) / 2}]
    }

    # VCC down to the soft-start capacitor's top plate
    set css_top [cap_top $css]
    set stack_y [expr {[dict get $css y2] + 2.5}]
    rect m4 VCC $vcc_x1 [expr {$stack_y - 1.0}] $vcc_x2 [lindex $vcc_ys end]
    via_area VCC 4 7 $vcc_x1 [expr {$stack_y - 1.0}] $vcc_x2 [expr {$stack_y + 3.0}]
    rect m7 VCC $vcc_x1 [expr {[lindex $css_top 3] - 4}] [lindex $css_top 2] [expr {$stack_y + 3.0}]
    port_label VCC m4 $vcc_x1 [expr {[lindex $vcc_ys 1] + 2}] $vcc_x2 [expr {[lindex $vcc_ys 1] + 6}]

    # hg: header gates and the soft-start capacitor's bottom plate
    set hg_low [expr {[dict get $css cy]}]
    draw_wire m4 hg 0.6 $hg_x $hg_low $hg_x [lindex $hg_ys end]
    via hg $hg_x $hg_low 4 5
    cap_bottom $css [expr {$hg_x - 0.3}] [expr {$hg_low - 0.5}] [dict get $css x1] [expr {$hg_low + 0.5}]

    # vcore: header drains to the decoupling capacitors' top plates
    set stack_y [expr {[dict get $cdec2 y2] + 3.0}]
    rect m4 vcore $vcore_x1 [expr {$stack_y - 1.0}] $vcore_x2 [lindex $vcore_ys end]
    via_area vcore 4 7 $vcore_x1 [expr {$stack_y - 1.0}] $vcore_x2 [expr {$stack_y + 3.0}]
    set top1 [cap_top $cdec1]
    set top2 [cap_top $cdec2]
    rect m7 vcore [lindex $top1 0] [lindex $top1 1] [lindex $top2 2] [expr {$stack_y + 3.0}]
    rect m7 vcore [lindex $top1 0] [lindex $top1 1] $vcore_x2 [expr {$stack_y + 3.0}]

    # vcore feed to RL and RC2 on TopMetal1, clear of the routing layers,
    # reaching each resistor through a via column on a Metal3 pad
    foreach r [list $rl $rc2] {
        lassign [res_tap $r top 2.6] hx1 hy1 hx2 hy2
        set pad [list [expr {$hx1 - 0.27}] $hy1 [expr {$hx2 + 0.27}] $hy2]
        via_area vcore 3 6 {*}$pad
        if {[dict get $r key] eq "rl"} {
            net_label vcore m3 [expr {($hx1 + $hx2) / 2.0}] [expr {$hy2 - 1.0}]
        }
        lappend feed_xs [lindex $pad 0] [lindex $pad 2]
        lappend feed_ys [lindex $pad 1]
    }
    set feed_x1 [tcl::mathfunc::min {*}$feed_xs]
    set feed_x2 [tcl::mathfunc::max {*}$feed_xs]
    rect m6 vcore $feed_x1 [tcl::mathfunc::max {*}$feed_ys] $feed_x2 [expr {$stack_y + 4.0}]
    rect m6 vcore $feed_x1 [expr {$stack_y - 1.0}] $vcore_x2 [expr {$stack_y + 4.0}]

    # Decoupling bottom plates to GND: a strap on Metal2 to Metal4 along the
    # right side of the ring, with Via4 arrays up into the plates, and a bus
    # along the bottom side back to Q1's emitter bar and the GND port. Under
    # the output capacitor only Metal2 and Metal3 are used, to keep o2 light.
    cap_bottom $cdec1 [dict get $cdec1 x1] [dict get $cdec1 y2] [dict get $cdec1 x2] [dict get $cdec2 y1]
    set edge [expr {$size - 0.8}]
    set ring_x1 [expr {$size - 1.2}]
    set strap_x1 [expr {[dict get $cdec1 x2] - 4.0}]
    set strap_x2 [expr {$size - 0.45}]
    set strap_top [expr {[dict get $cdec2 y2] - 0.4}]
    set under_cout [expr {[dict get $cout y2] + 0.5}]
    foreach layer {m2 m3} {
        rect $layer GND $strap_x1 0.4 $strap_x2 $strap_top
    }
    rect m4 GND $strap_x1 $under_cout $strap_x2 $strap_top
    via_area GND 1 2 [expr {$ring_x1 + 0.05}] 2.6 $strap_x2 $strap_top
    via_area GND 2 3 $strap_x1 2.6 $strap_x2 $strap_top
    via_area GND 3 4 $strap_x1 $under_cout $strap_x2 $strap_top
    foreach cap [list $cdec1 $cdec2] {
        via_area GND 4 5 [expr {$strap_x1 + 0.3}] [expr {[dict get $cap y1] + 1.0}] \
            [expr {[dict get $cap x2] - 0.3}] [expr {[dict get $cap y2] - 1.0}]
    }
    foreach layer {m2 m3 m4} {
        rect $layer GND $gnd_x1 0.4 $strap_x2 2.3
    }
    set bus_x1 [expr {$gnd_x2 + 0.3}]
    set bus_x2 [expr {$strap_x1 - 0.3}]
    via_area GND 1 2 $bus_x1 0.45 $bus_x2 1.15
    via_area GND 2 4 $bus_x1 0.4 $bus_x2 2.3
    foreach y [list [dict get $cdec1 cy] [dict get $cdec2 cy]] {
        cap_bottom $cdec1 [dict get $cdec1 x2] [expr {$y - 1}] [expr {$edge + 0.2}] [expr {$y + 1}]
        via GND $edge $y 1 5
    }

    # The rest of the frame: Metal2 to Metal4 over the ring on the left, top
    # and bottom left, so every substrate tie and GND route is near a low
    # resistance path to the GND port.
    set frame_x2 [expr {$size - 0.45}]
    set frame_y1 [expr {$size - 2.0}]
    foreach layer {m2 m3 m4} {
        rect $layer GND 0.45 0.4 $gnd_x1 2.3
        rect $layer GND 0.45 0.4 2.3 $frame_y1
        rect $layer GND 0.45 $frame_y1 $frame_x2 $frame_x2
    }
    via_area GND 1 2 0.45 2.6 1.15 [expr {$frame_y1 - 0.3}]
    via_area GND 2 4 0.45 2.6 2.3 [expr {$frame_y1 - 0.3}]
    via_area GND 1 2 2.6 0.45 [expr {$gnd_x1 - 0.3}] 1.15
    via_area GND 2 4 2.6 0.4 [expr {$gnd_x1 - 0.3}] 2.3
    via_area GND 1 2 0.45 [expr {$size - 1.15}] $frame_x2 $frame_x2
    via_area GND 2 4 0.45 $frame_y1 $frame_x2 $frame_x2

    # PD label on the input inverter's gate
    port_label PD m3 {*}[dict get $small_straps mip G]

    # Routed nets, joined to what is already drawn
    pin GND m4 [expr {90.3 - 0.2}] [expr {$edge - 0.2}] [expr {90.3 + 0.2}] [expr {$edge + 0.2}]
    pin GND m4 [expr {118.3 - 0.2}] [expr {$edge - 0.2}] [expr {118.3 + 0.2}] [expr {$edge + 0.2}]
    set low [expr {[dict get $css y2] + 5.0}]
    pin VCC m4 $vcc_x1 $low $vcc_x2 [expr {$low + 2.0}]
    pin hg m4 [expr {$hg_x - 0.3}] $low [expr {$hg_x + 0.3}] [expr {$low + 2.0}]
    set low [expr {[dict get $cdec2 y2] + 5.0}]
    pin vcore m4 $vcore_x1 $low $vcore_x2 [expr {$low + 2.0}]
    pin_rect gf m3 [list $gx1 $gy1 $gx2 $gy2]
    pin b1 m4 [expr {$b1_x1 + 0.5}] [expr {$b1_y2 - 0.6}] [expr {$b1_x2 - 0.5}] $b1_y2
    pin c1 m3 $c1_x1 18.0 $c1_x2 20.0
    route_all
    bridge_gaps

    dict for {key info} $devices {
        if {![dict exists $::placed $key]} {
            fail "[where $key]: the floorplan has no place for [dict get $info name] ([dict get $info model])"
        }
    }
    check_shapes

    load lna_feedback
    select top cell
    puts "layout box: [box values]"
    gds write $::gds_path
    lef write [file rootname $::gds_path].lef -hide
}

if {[catch {main} message]} {
    puts stderr "lna_feedback.tcl: $message"
    exit 1
}
