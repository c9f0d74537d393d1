# Wurtrim feedback divider: two res_high_po resistors of four units each, interleaved in one row, and Cf

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval divider {
    namespace path ::draw

    # Unit size in um. Each resistor is four units in series. Every unit has its own head, so
    # l 16.3 rather than a quarter of 68.98 keeps each resistor at 8.0 kOhm at tt.
    variable size
    array set size {
        width  2.85
        length 16.3
        cf     10.0
    }

    # Row from left to right, D a dummy tied to vss. A is the top resistor (out to fb), B the bottom
    # one (fb to vss). Both have their centroid in the middle of the row, and each chain needs one
    # strap of one, two and three unit pitches, so the two resistors carry equal strap lengths.
    # A ends next to Cf, at the right end of the row, so out and fb both reach Cf in a few microns.
    variable row {D B A A B A B B A D}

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
        cf_gap     0.5
        cf_margin  0.5
        cf_contact 2.0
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
    set row_width [expr {2 * $first_x + ($count - 1) * $pitch}]
    set H $plan(height)

    generate divider_unit sky130_fd_pr__res_high_po_2p85 [list w $size(width) l $size(length) guard 0]
    generate divider_cf sky130_fd_pr__cap_mim_m3_1 [list w $size(cf) l $size(cf)]

    # Cf's outline is its bottom plate, which the generator centres on the cell's origin.
    load divider_cf
    select top cell
    lassign [box values] cf_x1 cf_y1 cf_x2 cf_y2
    set cf_half_width [magic::i2u [expr {($cf_x2 - $cf_x1) / 2}]]
    set cf_half_height [magic::i2u [expr {($cf_y2 - $cf_y1) / 2}]]
    select clear

    set x_cf [expr {$row_width + $plan(cf_gap) + $cf_half_width}]
    set W [expr {$x_cf + $cf_half_width + $plan(cf_margin)}]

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

    # p-tap guard ring around the row, its bottom bar under the vss rail
    set left $plan(ring_inset)
    set right [expr {$row_width - $plan(ring_inset)}]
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
        $y_head_top                  3 5 \
        [expr {$y_head_top - $step}] 4 6 \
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

    # fb: the top track from the first A unit past Cf to the right edge
    via1 [lindex $xs 2] $y_fb
    via1 [lindex $xs 7] $y_fb
    hwire metal2 [expr {[lindex $xs 2] - 0.2}] $W $y_fb $plan(track)

    # Cf, its top plate up on fb: a via stack on the fb track and metal4 down onto the plate
    put divider_cf $x_cf $y_unit
    set x_top [expr {$x_cf + $plan(cf_contact)}]
    via2 $x_top $y_fb
    via3 $x_top $y_fb
    rect metal3 [expr {$x_top - 0.35}] [expr {$y_fb - 0.35}] [expr {$x_top + 0.35}] [expr {$y_fb + 0.35}]
    vwire metal4 $x_top [expr {$y_unit + $cf_half_height - 1.0}] [expr {$y_fb + 0.3}] 0.6

    # out: the last A unit's top head up to metal3, out to the top edge and across onto Cf's bottom plate
    set x_out [lindex $xs 8]
    set y_out [expr {$y_head_top - 0.2}]
    via1 $x_out $y_out
    via2 $x_out $y_out
    set x_plate [expr {$x_cf - $cf_half_width + 1.0}]
    vwire metal3 $x_out $y_out $H $plan(track)
    hwire metal3 [expr {$x_out - 0.2}] [expr {$x_plate + 0.2}] $y_out $plan(track)
    vwire metal3 $x_plate [expr {$y_unit + $cf_half_height - 1.0}] [expr {$y_out + 0.2}] $plan(track)

    # vss: the last B unit's top head joined to the left dummy's
    set x_last [lindex $xs 1]
    rect metal1 [lindex $xs 0] [expr {$y_head_top - $head_half}] $x_last [expr {$y_head_top + $head_half}]

    # ports
    set half [expr {$plan(track) / 2.0}]
    set y_pin [grid [expr {$H - $plan(pin)}]]
    set x_pin [grid [expr {$W - $plan(pin)}]]
    pin out metal3 [grid [expr {$x_out - $half}]] $y_pin [grid [expr {$x_out + $half}]] [grid $H] 1
    pin fb metal2 $x_pin [grid [expr {$y_fb - $half}]] [grid $W] [grid [expr {$y_fb + $half}]] 2
    pin vss metal1 0.000 0.000 [grid $W] [grid $plan(rail)] 3

    select clear
    return [list 0.0 0.0 [grid $W] [grid $H]]
}

# Batch run: draw the block and write its GDS, unless the top level sourced this file
draw::batch wurtrim_divider divider::draw
