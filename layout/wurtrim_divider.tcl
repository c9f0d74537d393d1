# Wurtrim feedback divider: two res_high_po resistors of four units each, interleaved in one row

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval divider {
    namespace path ::draw

    # Unit size in um. Each resistor is four units in series. Every unit has its own head, so
    # l 16.3 rather than a quarter of 68.98 keeps each resistor at 8.0 kOhm at tt.
    variable size
    array set size {
        width  2.85
        length 16.3
    }

    # Row from left to right, D a dummy tied to vss. A is the top resistor (out to fb), B the bottom
    # one (fb to vss). Both have their centroid in the middle of the row, and each chain needs one
    # strap of one, two and three unit pitches, so the two resistors carry equal strap lengths.
    variable row {D A B B A B A A B D}

    # Floorplan in um, origin at the lower left corner of the cell
    variable plan
    array set plan {
        gap        0.8
        rail       2.0
        ring       0.6
        ring_inset 0.3
        clearance  0.6
        unit_floor 2.3
        height     24.3
        track      0.4
        track_step 0.6
        pin        0.5
    }

    variable pins [dict create]
}

# Top cell

proc divider::draw {} {
    variable size
    variable row
    variable plan
    variable pins

    set pins [dict create]
    set count [llength $row]
    set pitch [expr {$size(width) + $plan(gap)}]
    set ring_inner [expr {$plan(ring_inset) + $plan(ring)}]
    set first_x [expr {$ring_inner + $plan(clearance) + $size(width) / 2.0}]
    set W [expr {2 * $first_x + ($count - 1) * $pitch}]
    set H $plan(height)

    generate divider_unit sky130_fd_pr__res_high_po_2p85 [list w $size(width) l $size(length) guard 0]

    load wurtrim_divider -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # Unit geometry as the generator draws it: the body is 0.16 um shorter than l, and
    # each end is a 2.16 um poly contact covered in metal1.
    set body_half [expr {($size(length) - 0.16) / 2.0}]
    set y_unit [expr {$plan(unit_floor) + $body_half + 2.16}]
    set y_head_top [expr {$y_unit + $body_half + 1.08}]
    set y_head_bottom [expr {$y_unit - $body_half - 1.08}]
    set head_half 0.9

    # units
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$first_x + $k * $pitch}]
        put divider_unit [lindex $xs end] $y_unit
    }

    # p-tap guard ring, its bottom bar under the vss rail
    set left $plan(ring_inset)
    set right [expr {$W - $plan(ring_inset)}]
    set top [expr {$H - $plan(ring_inset)}]
    set bottom 0.7
    set w $plan(ring)
    tap_bar psd psc $left $bottom $right [expr {$bottom + $w}]
    tap_bar psd psc $left [expr {$top - $w}] $right $top
    tap_bar psd psc $left [expr {$bottom + $w}] [expr {$left + $w}] [expr {$top - $w}]
    tap_bar psd psc [expr {$right - $w}] [expr {$bottom + $w}] $right [expr {$top - $w}]
    rect metal1 0 0 $W $plan(rail)

    # dummies: both heads on the ring
    foreach y [list $y_head_top $y_head_bottom] {
        rect metal1 [expr {$left + $w / 2.0}] [expr {$y - $head_half}] [lindex $xs 0] [expr {$y + $head_half}]
        rect metal1 [lindex $xs end] [expr {$y - $head_half}] [expr {$right - $w / 2.0}] [expr {$y + $head_half}]
    }

    # Series straps in metal2 over the heads. Top tracks from the top down: fb, A, B;
    # bottom tracks: the three-pitch straps, then the one-pitch ones.
    set step $plan(track_step)
    set y_fb [expr {$y_head_top + $step}]
    set y_low [expr {$y_head_bottom - $step / 2.0}]
    set y_high [expr {$y_head_bottom + $step / 2.0}]
    set straps [list \
        $y_fb                        2 7 \
        $y_head_top                  4 6 \
        [expr {$y_head_top - $step}] 3 5 \
        $y_high                      1 4 \
        $y_high                      5 8 \
        $y_low                       2 3 \
        $y_low                       6 7]
    foreach {y a b} $straps {
        set xa [lindex $xs $a]
        set xb [lindex $xs $b]
        via1 $xa $y
        via1 $xb $y
        hwire metal2 [expr {$xa - 0.2}] [expr {$xb + 0.2}] $y $plan(track)
    }

    # out: the first A unit's top head straight up to the top edge
    set x_out [lindex $xs 1]
    set y_out [expr {$y_head_top + $step}]
    via1 $x_out $y_out
    vwire metal2 $x_out $y_out $H $plan(track)

    # fb: up from its track in the middle of the row
    set x_fb [expr {($first_x + [lindex $xs end]) / 2.0}]
    vwire metal2 $x_fb $y_fb $H $plan(track)

    # vss: the last B unit's top head joined to the right dummy's
    set x_last [lindex $xs end-1]
    rect metal1 $x_last [expr {$y_head_top - $head_half}] [lindex $xs end] [expr {$y_head_top + $head_half}]

    # ports
    set half [expr {$plan(track) / 2.0}]
    set y_pin [grid [expr {$H - $plan(pin)}]]
    pin out metal2 [grid [expr {$x_out - $half}]] $y_pin [grid [expr {$x_out + $half}]] [grid $H] 1
    pin fb metal2 [grid [expr {$x_fb - $half}]] $y_pin [grid [expr {$x_fb + $half}]] [grid $H] 2
    pin vss metal1 0.000 0.000 [grid $W] [grid $plan(rail)] 3

    select clear
    return [list 0.0 0.0 [grid $W] [grid $H]]
}

# Batch run: draw the block and write its GDS, unless the top level sourced this file
draw::batch wurtrim_divider divider::draw
