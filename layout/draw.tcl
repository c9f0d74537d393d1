# Drawing helpers sourced by every block's layout script

namespace eval draw {}

# coordinates in um, snapped to the 5 nm manufacturing grid
proc draw::grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc draw::centred {x y w h} {
    box values [grid [expr {$x - $w / 2.0}]]um [grid [expr {$y - $h / 2.0}]]um \
        [grid [expr {$x + $w / 2.0}]]um [grid [expr {$y + $h / 2.0}]]um
}

# vias from the kit's generators, centred on a point
proc draw::via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

proc draw::via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc draw::via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

proc draw::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# A cell that holds one generator instance, drawn around the cell's origin
proc draw::generate {name type params} {
    load $name -silent
    box values -500um -500um 500um 500um
    erase *
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
}

# Place a cell with its origin at a point.
proc draw::put {name x y {orient ""}} {
    centred $x $y 0 0
    if {$orient eq ""} {
        getcell $name child 0 0
    } else {
        getcell $name $orient child 0 0
    }
}

# Transistors. A block's device cell holds one generator instance; its geometry goes into the calling
# namespace's devices dict, from which the block places it and finds its diffusion strips and gates.
proc draw::device {name type params} {
    namespace upvar [uplevel 1 {namespace current}] devices devices
    generate $name $type $params
    if {![string match *fet* $type]} {
        return
    }
    set params [dict merge [sky130::${type}_defaults] $params]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pmos [string match *pfet* $type]
    set gate [expr {$pmos ? 0.32 : 0.275}]

    # With gate contacts on one side only, the generator centres the device's outline and not its
    # diffusion, which then sits this far from the cell's origin.
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set topc [dict get $params topc]
    set botc [dict get $params botc]
    set offset [expr {$topc == $botc ? 0 : ($topc ? -$shift : $shift)}]

    dict set devices $name [dict create w [dict get $params w] l $l nf $nf offset $offset \
        pitch [expr {$l + 0.29}] gate $gate width [expr {$nf * ($l + 0.29) + 0.29}]]
}

# Place a transistor by the left edge of its diffusion and its centre line, and return its geometry.
proc draw::put_mos {name left y} {
    namespace upvar [uplevel 1 {namespace current}] devices devices
    set info [dict get $devices $name]
    set width [dict get $info width]
    set x [expr {$left + $width / 2.0}]
    put $name $x [expr {$y - [dict get $info offset]}]
    set half [expr {[dict get $info w] / 2.0}]
    dict set info x $x
    dict set info y $y
    dict set info left $left
    dict set info right [expr {$left + $width}]
    dict set info bottom [expr {$y - $half}]
    dict set info top [expr {$y + $half}]
    return $info
}

# The x of a transistor's diffusion strip k, counted from its left edge.
proc draw::strip_x {info k} {
    set nf [dict get $info nf]
    return [expr {[dict get $info x] + ($k - $nf / 2.0) * [dict get $info pitch]}]
}

# The y of a transistor's gate contacts on one side.
proc draw::band_y {info side} {
    set offset [expr {[dict get $info w] / 2.0 + [dict get $info gate]}]
    if {$side eq "top"} {
        return [expr {[dict get $info y] + $offset}]
    }
    return [expr {[dict get $info y] - $offset}]
}

# Connect the even (parity 0) or odd (parity 1) diffusion strips to a metal2 track, which runs
# from x1 to x2 where they are given and over the strips' vias where not.
proc draw::strap {info parity y {x1 ""} {x2 ""}} {
    set xs {}
    for {set k $parity} {$k <= [dict get $info nf]} {incr k 2} {
        lappend xs [strip_x $info $k]
        via1 [lindex $xs end] $y
    }
    if {$x1 eq ""} {set x1 [expr {[lindex $xs 0] - 0.13}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $xs end] + 0.13}]}
    hwire metal2 $x1 $x2 $y 0.5
}

# A tap bar: diffusion, local interconnect and metal1, with one long contact down its middle
proc draw::tap_bar {tap contact x1 y1 x2 y2} {
    rect $tap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.3}] [expr {$yc - 0.085}] [expr {$x2 - 0.3}] [expr {$yc + 0.085}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$xc - 0.085}] [expr {$y1 + 0.3}] [expr {$xc + 0.085}] [expr {$y2 - 0.3}]]
    }
    rect $contact {*}$cut
    rect mcon {*}$cut
    rect metal1 $x1 $y1 $x2 $y2
}

# A labelled port on metal. Its layer and corners go into the calling namespace's pins dict,
# which the level above reads to join its wires to the pin.
proc draw::pin {name layer x1 y1 x2 y2 {index ""}} {
    namespace upvar [uplevel 1 {namespace current}] pins pins
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make {*}$index
}

# A block script's batch run: draw the block, then write its GDS into the working folder and quit.
# The top level's script sets ::wurtrim_top and sources the blocks' scripts for their procedures
# alone, so there this does nothing. Magic exits 0 even on an error, so the caller checks the GDS.
proc draw::batch {cell draw} {
    if {[info exists ::wurtrim_top]} {
        return
    }
    if {[catch {
        puts "$cell outline (um): [$draw]"
        load $cell
        gds write $cell.gds
    } message]} {
        puts stderr "$cell: $message $::errorInfo"
    }
    quit -noprompt
}

# An array of via cuts centred on a point, columns across and rows up. The box is sized so that
# Magic cuts exactly that many at the kit's pitch, and the kit's via procedure adds the metals.
proc draw::via_array {layer x y columns rows} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $layer]
    set pitch [dict get {via1 0.32 via2 0.4 via3 0.4} $layer]
    centred $x $y [expr {$size + ($columns - 1) * $pitch}] [expr {$size + ($rows - 1) * $pitch}]
    sky130::${layer}_draw
}
