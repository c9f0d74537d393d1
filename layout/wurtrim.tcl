# Wurtrim top level: the bias block, the core and the divider, placed and strapped

set ::wurtrim_top 1
set here [file dirname [file normalize [info script]]]
foreach block {wurtrim_core wurtrim_bias wurtrim_divider} {
    source [file join $here $block.tcl]
}

namespace eval top {
    namespace path {::draw ::tcl::mathop ::tcl::mathfunc}

    # Floorplan in um. The bias block and the core stand side by side above a channel along the bottom
    # edge, with their tops (and vdd rails) level; a shorter bias block leaves a gap under it, which its
    # vss riser crosses. The divider stands upright in a column between them, beside the core's out
    # pin, with the vbt and vbp wires on its left and the out wire on its right.
    variable channel 3.0
    variable clearance 0.8
    variable lane 1.0

    # Channel tracks, up from the bottom edge: vbt in metal1 under every drop, and fb in metal2 above
    # it, so that vbt lies between fb and any chip wire along the bottom edge.
    variable track {vbt 0.8 fb 1.8}
    variable wire 0.4

    # Supply via stacks, one square of each via at each strap. 1.6 um holds 16 or more cuts of
    # every via, where 0.9 mA at 105 C needs 6 via1, 4 via2 and 4 via3 (the kit's 90 C limits x 0.55).
    variable stack 1.6

    variable pins [dict create]
}

# supply via stack from metal1 to metal4
proc top::supply {x y} {
    variable stack
    foreach layer {via1 via2 via3} {
        centred $x $y $stack $stack
        sky130::${layer}_draw
    }
}

# straps run half their width past each end, so that two of them meet at a corner without a notch
proc top::hstrap {layer x1 x2 y} {
    variable wire
    set half [/ $wire 2.0]
    rect $layer [- [min $x1 $x2] $half] [- $y $half] [+ [max $x1 $x2] $half] [+ $y $half]
}

proc top::vstrap {layer x y1 y2} {
    variable wire
    set half [/ $wire 2.0]
    rect $layer [- $x $half] [- [min $y1 $y2] $half] [+ $x $half] [+ [max $y1 $y2] $half]
}

proc top::centre {pin} {
    lassign $pin layer x1 y1 x2 y2
    return [list [/ [+ $x1 $x2] 2.0] [/ [+ $y1 $y2] 2.0]]
}

# a block's pin moved into the top cell's coordinates
proc top::moved {pins name dx dy} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    return [list $layer [+ $x1 $dx] [+ $y1 $dy] [+ $x2 $dx] [+ $y2 $dy]]
}

# a pin of the divider, which is drawn as a row and placed turned a quarter clockwise
proc top::turned {box name dx dy} {
    lassign [dict get $divider::pins $name] layer x1 y1 x2 y2
    set length [lindex $box 2]
    return [list $layer [+ $dx $y1] [+ $dy [- $length $x2]] [+ $dx $y2] [+ $dy [- $length $x1]]]
}

# A pin of the IP with its LEF direction and use. The proc is not called port, because Magic's own
# port command resolves its name again in the caller's namespace.
proc top::terminal {name layer x1 y1 x2 y2 class use} {
    pin $name $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

proc top::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "wurtrim floorplan: $message"
    }
}

proc top::draw {} {
    variable channel
    variable clearance
    variable lane
    variable track
    variable wire
    variable pins

    set pins [dict create]
    set coreBox [core::draw]
    set biasBox [bias::draw]
    set dividerBox [divider::draw]

    # placement
    set biasWidth [lindex $biasBox 2]
    set dividerWidth [lindex $dividerBox 3]
    set dividerHeight [lindex $dividerBox 2]
    set rowY $channel
    set vbtX [+ $biasWidth $clearance]
    set vbpX [+ $vbtX $lane]
    set dividerX [+ $vbpX $clearance]
    set outX [+ $dividerX $dividerWidth $clearance]
    set coreX [+ $outX $clearance]
    set width [+ $coreX [lindex $coreBox 2]]
    set height [+ $rowY [max [lindex $coreBox 3] [lindex $biasBox 3]]]
    set biasY [- $height [lindex $biasBox 3]]
    set coreY [- $height [lindex $coreBox 3]]

    # supply bands: the highest vdd rail and the lowest vss rail, which the met4 straps cover
    foreach net {vdd vss} {
        set bias($net) [moved $bias::pins $net 0 $biasY]
        set core($net) [moved $core::pins $net $coreX $coreY]
    }
    set vddBand [list [max [lindex $bias(vdd) 2] [lindex $core(vdd) 2]] \
        [max [lindex $bias(vdd) 4] [lindex $core(vdd) 4]]]
    set vssBand [list [min [lindex $bias(vss) 2] [lindex $core(vss) 2]] \
        [min [lindex $bias(vss) 4] [lindex $core(vss) 4]]]

    # The divider sits just above the vss strap, so that fb leaves it straight into the channel.
    set dividerY [+ [lindex $vssBand 1] $clearance]
    set dividerTop [+ $dividerY $dividerHeight]

    foreach name {vbp vbt} {
        set biasPin($name) [moved $bias::pins $name 0 $biasY]
    }
    foreach name {vbp vbt out inn inp trim5 trim4 trim3 trim2 trim1 trim0} {
        set corePin($name) [moved $core::pins $name $coreX $coreY]
    }

    # The wiring below assumes the blocks' pins on the edges that face it.
    foreach name {vbp vbt} {
        require {abs([lindex $biasPin($name) 3] - $biasWidth) < 0.001} \
            "bias pin $name is not on the bias block's right edge"
    }
    foreach name {vbp out} {
        require {abs([lindex $corePin($name) 1] - $coreX) < 0.001} "core pin $name is not on the core's left edge"
    }
    foreach name {vbt inn inp trim5 trim4 trim3 trim2 trim1 trim0} {
        require {abs([lindex $corePin($name) 2] - $coreY) < 0.001} "core pin $name is not on the core's bottom edge"
    }
    require {$dividerTop + $clearance <= [lindex $corePin(vbp) 2]} "the core's vbp pin is lower than the divider's top"
    require {$dividerTop + $clearance <= min([lindex $bias(vdd) 2], [lindex $core(vdd) 2])} \
        "a vdd rail is lower than the divider's top"
    foreach pin [list $biasPin(vbp) $biasPin(vbt) $corePin(vbp) $corePin(out)] {
        require {[lindex $pin 4] + $clearance <= [lindex $vddBand 0]} "a column pin reaches the vdd strap"
        require {[lindex $pin 2] - $clearance >= [lindex $vssBand 1]} "a column pin reaches the vss strap"
    }

    load wurtrim -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    select area
    delete
    select clear
    box values 0um 0um 0um 0um
    getcell wurtrim_bias child 0 0 parent 0um [grid $biasY]um
    getcell wurtrim_core child 0 0 parent [grid $coreX]um [grid $coreY]um

    # turned clockwise, the divider's origin is its upper left corner
    getcell wurtrim_divider 90 child 0 0 parent [grid $dividerX]um [grid $dividerTop]um

    set dividerOut [turned $dividerBox out $dividerX $dividerY]
    set dividerFb [turned $dividerBox fb $dividerX $dividerY]
    set dividerVss [turned $dividerBox vss $dividerX $dividerY]

    # Supplies: each block's rail joined across the column on metal1, a met4 strap across the whole
    # cell over the rails, and one via stack in the column. Each join reaches 1 um into a block on
    # that block's own rail, because the DAC's vss rail is only 1.6 um high. The vss strap lies over
    # the bottom rails rather than along the bottom edge, so that no strap runs beside fb's track.
    set stackX [/ [+ $vbpX [lindex [centre $dividerFb] 0]] 2.0]
    foreach {net band} [list vdd $vddBand vss $vssBand] {
        lassign $core($net) layer x1 coreLow x2 coreHigh
        rect metal1 [- $biasWidth 1.0] $coreLow $coreX $coreHigh
        rect metal1 $coreX $coreLow [+ $coreX 1.0] $coreHigh
        supply $stackX [/ [+ {*}$band] 2.0]
    }

    # A bias block lower than the core has its vss rail above the band: a rail under it at the
    # band's height, and a riser up its left edge onto its own rail.
    lassign $bias(vss) layer x1 biasLow x2 biasHigh
    lassign $core(vss) layer x1 coreLow x2 coreHigh
    require {abs([lindex $bias(vdd) 4] - [lindex $core(vdd) 4]) < 0.001} "the vdd rails are not level"
    if {$biasLow > $coreLow} {
        rect metal1 0 $coreLow $biasWidth $coreHigh
        rect metal1 0 $coreLow 2.0 $biasHigh
    }
    lassign $dividerVss layer x1 y1 x2 y2
    rect metal1 $x1 [lindex $vssBand 0] $x2 [+ $y1 1.0]

    # Straps start and end on the pins' centres, so that their overhang stays on the pin's metal.

    # vbp: bias right edge to the core's left edge, jogging left of the divider
    lassign [centre $biasPin(vbp)] xa ya
    lassign [centre $corePin(vbp)] xb yb
    hstrap metal2 $xa $vbpX $ya
    vstrap metal2 $vbpX $ya $yb
    hstrap metal2 $vbpX $xb $yb

    # out: the core's out pin and the divider's, down the right of the divider to the vout pin
    lassign [centre $corePin(out)] xo yo
    lassign [centre $dividerOut] xd yd
    hstrap metal3 $outX $xo $yo
    hstrap metal3 $xd $outX $yd
    rect metal3 [- $outX [/ $wire 2]] 0 [+ $outX [/ $wire 2]] [+ [max $yo $yd] [/ $wire 2]]
    terminal vout metal3 [- $outX [/ $wire 2]] 0 [+ $outX [/ $wire 2]] 0.5 output analog

    # fb: the divider's pin straight down into the channel and along it to the core's inn
    lassign [centre $dividerFb] xf yf
    lassign [centre $corePin(inn)] innX innY
    set y [dict get $track fb]
    foreach name {vbt trim5 trim4 trim3 trim2 trim1 trim0} {
        lassign [centre $corePin($name)] x
        require {$x < $xf - 1.0 || $x > $innX + 1.0} "core pin $name lies across the fb track"
    }
    vstrap metal2 $xf $yf $y
    hstrap metal2 $xf $innX $y
    via2 $innX $y
    vstrap metal3 $innX $y $innY

    # vin: the core's inp straight down to the bottom edge
    lassign [centre $corePin(inp)] inpX
    lassign $corePin(inp) layer x1 y1 x2 y2
    vwire metal3 $inpX 0 $y2 [- $x2 $x1]
    terminal vin metal3 $x1 0 $x2 0.5 input analog

    # vbt: bias right edge to the first lane, down in metal3, along the channel in metal1 to the DAC
    lassign [centre $biasPin(vbt)] xa ya
    lassign [centre $corePin(vbt)] xv yv
    set y [dict get $track vbt]
    hstrap metal2 $xa $vbtX $ya
    via2 $vbtX $ya
    vstrap metal3 $vbtX $ya $y
    via2 $vbtX $y
    via1 $vbtX $y
    hstrap metal1 $vbtX $xv $y
    via1 $xv $y
    vstrap metal2 $xv $y $yv

    # trim pins straight down to the bottom edge
    foreach name {trim5 trim4 trim3 trim2 trim1 trim0} {
        lassign [centre $corePin($name)] xt
        lassign $corePin($name) layer x1 y1 x2 y2
        vwire metal2 $xt 0 $y2 [- $x2 $x1]
        terminal $name metal2 $x1 0 $x2 0.5 input signal
    }

    # supply pins: the met4 straps, which the chip's power grid lands on
    terminal vdd metal4 0 [lindex $vddBand 0] $width [lindex $vddBand 1] inout power
    terminal vss metal4 0 [lindex $vssBand 0] $width [lindex $vssBand 1] inout ground

    select clear
    return [list 0.0 0.0 $width $height]
}

# The LEF abstract obstructs every metal over the whole outline but the pins, so that no chip wire
# passes over Cc, Cf, fb, nz or the bias nets. Magic's -hide covers only each layer's own shapes,
# so the obstruction layers are painted over the outline first and the pins painted back on top.
# This runs after the GDS is written, because the obstruction replaces the top cell's own wiring.
# The kit's technology locks the obstruction types, so they are unlocked first.
proc top::obstruct {outline} {
    variable pins
    lassign $outline x1 y1 x2 y2
    foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5} {
        tech unlock $layer
        rect $layer $x1 $y1 $x2 $y2
    }
    dict for {name pin} $pins {
        rect {*}$pin
    }
}

# Batch run: draw, then write the GDS and the LEF abstract into the working folder
if {[catch {
    set outline [top::draw]
    puts "wurtrim outline (um): $outline"
    load wurtrim
    gds write wurtrim.gds
    top::obstruct $outline
    lef write wurtrim.lef -hide
} message]} {
    puts stderr "wurtrim: $message $::errorInfo"
}
quit -noprompt
