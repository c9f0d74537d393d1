# Wurtrim bias layout: beta multiplier, vbp sink, start-up and trim reference, from the SKY130 device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval bias {
    namespace path ::draw

    # Device sizes in um, per finger. Split devices keep the schematic's totals:
    # XMN1 is 2 x 8 and XMN2 4 x 4 x 8. XMS is one 15-finger device of XMN1's fingers.
    variable size
    array set size {
        beta_finger   8.0
        beta_length   2.0
        beta_fingers  4
        sink_fingers  15

        rb_width      2.85
        rb_length     8.99
        rb_segments   5
        rc_width      0.35
        rc_length     29.13
        rc_segments   10

        cap_side      7.0
    }

    # Floorplan in um, origin at the lower left corner of the cell. The metal3 columns (x_vbn to x_gc)
    # run over the resistors' first segments.
    variable plan
    array set plan {
        width         71.8
        height        55.6
        rail          2.0
        left          1.6
        gap           0.6

        y_beta        8.5
        sink_bottom   13.85
        p_tap_bar     22.4
        n2_top        34.4
        well_bottom   36.8
        well_right    53.8
        well_top_band 51.7
        p2_bottom     39.8
        n_tap_bar     44.8
        p1_bottom     46.8
        tap_width     0.6
        edge_strap    0.6

        y_beta_vpm    10.5
        y_beta_sb     6.5
        y_sink_vbp    17.85
        y_n2_vpm      23.7
        y_n2_vbt      24.5
        y_n2_dc       25.3
        y_n2_st       26.1
        y_n2_gc       28.4
        y_n2_nc       32.4
        y_n2_vbn      35.9
        y_p2_vbn      38.4
        y_vbt         51.4

        x_st          1.0
        x_vbn         54.6
        x_vpm         55.4
        x_vbt         56.2
        x_dc          57.0
        x_gc          57.8

        x_island      24.4
        x_resistor    54.8
        y_rb          2.4
        y_rc          17.2

        x_cap         48.5
        y_cap         41.3
        y_cap_dc      40.8
        x_cap_vdd     51.0
    }

    variable devices [dict create]
}

# Device cells

proc bias::make_devices {} {
    variable size
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set top {guard 0 topc 1 botc 0}
    set bottom {guard 0 topc 0 botc 1}

    # beta multiplier pair
    set beta [list w $size(beta_finger) l $size(beta_length)]
    device bias_mn2 $nfet [concat $beta nf $size(beta_fingers) $top]
    device bias_mn1 $nfet [concat $beta nf 1 $top]
    device bias_beta_dummy $nfet [concat $beta nf 1 $top]

    # sink row above the pair, mirrored so that the two gate bars meet
    device bias_ms $nfet [concat $beta nf $size(sink_fingers) $bottom]
    device bias_sink_dummy $nfet [concat $beta nf 1 $bottom]

    # NMOS row above the sink
    device bias_mst $nfet [concat w 0.42 l 1 nf 1 $top]
    device bias_msn $nfet [concat w 4 l 1 nf 1 $top]
    device bias_msp $nfet [concat w 3.65 l 2 nf 1 $top]
    device bias_mi1 $nfet [concat w 1 l 2 nf 1 $top]
    # XMSC's 2.775 um fingers come out at 2.78 um on Magic's 5 nm grid, 0.2 % over the schematic.
    device bias_msc $nfet [concat w 2.775 l 2 nf 2 $top]
    device bias_mnc $nfet [concat w 4 l 2 nf 2 $top]
    device bias_mb $plvt [concat w 8 l 1 nf 2 $top]

    # PMOS rows
    device bias_mpu $pfet [concat w 0.42 l 20 nf 1 $bottom]
    device bias_ma $plvt [concat w 4 l 2 nf 2 $bottom]
    device bias_mpt $pfet [concat w 0.5 l 4 nf 10 $bottom]
    device bias_mpa $pfet [concat w 4 l 1 nf 1 $bottom]
    device bias_mpb $pfet [concat w 2 l 1 nf 1 $bottom]

    # loop capacitor
    device bias_cloop sky130_fd_pr__cap_mim_m3_1 [list w $size(cap_side) l $size(cap_side)]

    # resistors, each an array of separate segments that the top cell joins in series
    device bias_rb sky130_fd_pr__res_high_po_2p85 \
        [list w $size(rb_width) l $size(rb_length) nx $size(rb_segments) guard 0]
    device bias_rc sky130_fd_pr__res_high_po_0p35 \
        [list w $size(rc_width) l $size(rc_length) nx $size(rc_segments) guard 0]
}

# Placement and transistor geometry

# Place a row of transistors from a left edge with their diffusions aligned on one edge.
proc bias::row {names left edge side} {
    variable devices
    variable plan
    set row {}
    set x $left
    foreach name $names {
        set half [expr {[dict get $devices $name w] / 2.0}]
        switch $side {
            top {set y [expr {$edge - $half}]}
            bottom {set y [expr {$edge + $half}]}
            default {set y $edge}
        }
        set info [put_mos $name $x $y]
        lappend row $info
        set x [expr {[dict get $info right] + $plan(gap)}]
    }
    return $row
}

# Join the gate contacts of one or more neighbouring transistors into a single bar.
proc bias::gate_bar {first last side} {
    set x1 [expr {[strip_x $first 0] + 0.165}]
    set x2 [expr {[strip_x $last [dict get $last nf]] - 0.165}]
    hwire metal1 $x1 $x2 [band_y $first $side] 0.23
    return [band_y $first $side]
}

# Run a diffusion strip's metal1 on from the diffusion edge to y.
proc bias::extend {info k y} {
    set x [strip_x $info $k]
    if {$y > [dict get $info y]} {
        vwire metal1 $x [dict get $info top] $y 0.23
    } else {
        vwire metal1 $x $y [dict get $info bottom] 0.23
    }
}

# Cover a dummy with metal1 from its gate contacts on to y, so that its gate, source and drain
# form one net.
proc bias::dummy_fill {info y} {
    if {$y < [dict get $info y]} {
        rect metal1 [dict get $info left] $y [dict get $info right] [expr {[band_y $info top] + 0.165}]
    } else {
        rect metal1 [dict get $info left] [expr {[band_y $info bottom] - 0.165}] [dict get $info right] $y
    }
}

# A metal2 run from a point to a column, landing on the column with a via2.
proc bias::to_column {x y column {width 0.4}} {
    hwire metal2 $x $column $y $width
    via2 $column $y
}

# Place a resistor's segments, side by side from the resistor column up from y_base, and join them
# end to end; returns the first and last segments' x and the y of the strap rows below and above.
proc bias::resistor {cell key y_base head} {
    variable size
    variable plan
    set l $size(${key}_length)
    set n $size(${key}_segments)
    set pitch [expr {$size(${key}_width) + 0.48}]
    set x_first [expr {$plan(x_resistor) + $size(${key}_width) / 2.0}]
    set y [expr {$y_base + ($l + 4.16) / 2.0}]
    put $cell [expr {$x_first + ($n - 1) * $pitch / 2.0}] $y
    set y_top [expr {$y + $l / 2.0 + 1.0}]
    set y_bottom [expr {$y - $l / 2.0 - 1.0}]
    series $x_first $pitch $n $head $y_bottom $y_top
    return [list $x_first [expr {$x_first + ($n - 1) * $pitch}] $y_bottom $y_top]
}

# Join a row of resistor segments end to end, the first pair at the bottom, the next at the top.
proc bias::series {x_first pitch count head y_bottom y_top} {
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$x_first + $k * $pitch - $head / 2.0}]
        set x2 [expr {$x1 + $pitch + $head}]
        set y [expr {$k % 2 == 0 ? $y_bottom : $y_top}]
        rect metal1 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
    }
}

# Top cell

proc bias::draw {} {
    variable size
    variable plan
    variable devices

    set W $plan(width)
    set H $plan(height)
    set rail $plan(rail)
    set tap $plan(tap_width)

    make_devices

    load wurtrim_bias -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # rails with their taps, the n-well and the tap bars between the rows
    rect metal1 0 0 $W $rail
    rect metal1 0 [expr {$H - $rail}] $W $H
    tap_bar psd psc 0.3 0.6 [expr {$W - 0.3}] [expr {0.6 + $tap}]
    tap_bar nsd nsc 0.3 [expr {$H - 0.6 - $tap}] [expr {$W - 0.3}] [expr {$H - 0.6}]
    rect nwell 0.1 $plan(well_bottom) $plan(well_right) [expr {$H - 0.3}]
    rect nwell 0.1 $plan(well_top_band) [expr {$W - 0.1}] [expr {$H - 0.3}]
    set p_tap_top [expr {$plan(p_tap_bar) + $tap}]
    set n_tap_top [expr {$plan(n_tap_bar) + $tap}]
    tap_bar psd psc 0.3 $plan(p_tap_bar) [expr {$plan(x_vbn) - 0.6}] $p_tap_top
    tap_bar nsd nsc 0.3 $plan(n_tap_bar) [expr {$plan(well_right) - 0.8}] $n_tap_top

    # the bars reach their rails along the left edge
    set edge [expr {0.3 + $plan(edge_strap)}]
    rect metal1 0.3 0 $edge $p_tap_top
    rect metal1 0.3 $plan(n_tap_bar) $edge $H

    # Beta multiplier pair as a common centroid, D B A B B A B D, A is XMN1 and B a quarter of XMN2
    set names {}
    foreach side {D B A B B A B D} {
        lappend names [dict get {D bias_beta_dummy A bias_mn1 B bias_mn2} $side]
    }
    set pair [row $names $plan(left) $plan(y_beta) centre]
    set y_rail [expr {$rail / 2.0}]
    foreach info $pair name $names {
        switch $name {
            bias_beta_dummy {dummy_fill $info $y_rail}
            bias_mn1 {
                extend $info 0 $y_rail
                extend $info 1 [band_y $info top]
            }
            bias_mn2 {
                strap $info 0 $plan(y_beta_sb)
                strap $info 1 $plan(y_beta_vpm)
            }
        }
    }
    set first [lindex $pair 1]
    set last [lindex $pair end-1]
    set y_bar [gate_bar $first $last top]

    # pair tracks: vpm and vbn to their columns, sb to the resistor
    to_column [strip_x $first 1] $plan(y_beta_vpm) $plan(x_vpm) 0.5
    set x_via [expr {[strip_x $last [dict get $last nf]] - 0.6}]
    via1 $x_via $y_bar
    to_column $x_via $y_bar $plan(x_vbn)

    # XMS above the pair, centred on XMN1's fingers, with a dummy at each end. Its gate bar faces
    # the pair's, and one metal1 plate joins the two.
    set centre [expr {([dict get [lindex $pair 2] x] + [dict get [lindex $pair 5] x]) / 2.0}]
    set dummy [dict get $devices bias_sink_dummy width]
    set span [expr {[dict get $devices bias_ms width] + 2 * ($dummy + $plan(gap))}]
    set sink [row {bias_sink_dummy bias_ms bias_sink_dummy} [expr {$centre - $span / 2.0}] \
        $plan(sink_bottom) bottom]
    lassign $sink sink_left ms sink_right
    dummy_fill $sink_left $plan(p_tap_bar)
    dummy_fill $sink_right $plan(p_tap_bar)
    set y_sink_bar [gate_bar $ms $ms bottom]
    rect metal1 [expr {[strip_x $ms 0] + 0.165}] [expr {$y_bar - 0.115}] \
        [expr {[strip_x $ms [dict get $ms nf]] - 0.165}] [expr {$y_sink_bar + 0.115}]

    # XMS sources up to the p-tap bar, drains on a metal2 strap out to the vbp pin at the right edge
    for {set k 0} {$k <= [dict get $ms nf]} {incr k 2} {
        extend $ms $k $plan(p_tap_bar)
    }
    set y $plan(y_sink_vbp)
    strap $ms 1 $y
    hwire metal2 [strip_x $ms [dict get $ms nf]] $W $y 0.5
    pin vbp metal2 [expr {$W - 0.5}] [expr {$y - 0.2}] $W [expr {$y + 0.2}]

    # NMOS row: start-up, vbn copies and the nc mirror, tops aligned
    set n2 [row {bias_mst bias_msn bias_msp bias_mi1 bias_msc bias_mnc} $plan(left) $plan(n2_top) top]
    lassign $n2 mst msn msp mi1 msc mnc

    # sources down to the p-tap bar
    foreach info $n2 {
        for {set k 0} {$k <= [dict get $info nf]} {incr k 2} {
            extend $info $k $plan(p_tap_bar)
        }
    }

    # drains down to their tracks
    foreach info [list $mst $msn $msp $mi1 $msc] track {vpm st vbt dc vbt} {
        set y $plan(y_n2_$track)
        extend $info 1 $y
        via1 [strip_x $info 1] $y
    }
    to_column [strip_x $mst 1] $plan(y_n2_vpm) $plan(x_vpm)
    to_column [strip_x $msp 1] $plan(y_n2_vbt) $plan(x_vbt)
    to_column [strip_x $mi1 1] $plan(y_n2_dc) $plan(x_dc)
    to_column [strip_x $msn 1] $plan(y_n2_st) $plan(x_st)

    # gates: st on XMST, vbn on XMSN to XMI1, nc on XMSC and XMNC with XMNC as the diode
    set y_st [gate_bar $mst $mst top]
    set x_via [dict get $mst x]
    via1 $x_via $y_st
    to_column $x_via $y_st $plan(x_st)

    set y_vbn [gate_bar $msn $mi1 top]
    set x_via [dict get $msp x]
    via1 $x_via $y_vbn
    vwire metal2 $x_via $y_vbn $plan(y_n2_vbn) 0.3
    to_column [expr {$x_via - 0.15}] $plan(y_n2_vbn) $plan(x_vbn)

    gate_bar $msc $mnc top
    extend $mnc 1 [band_y $mnc top]

    # XMB in its own well, tied to its source gc
    set left $plan(x_island)
    set mb_bottom [expr {$plan(n2_top) - [dict get $devices bias_mb w]}]
    set mb [lindex [row bias_mb $left $plan(n2_top) top] 0]
    set x_tap [expr {[dict get $mb right] + 0.9}]
    tap_bar nsd nsc $x_tap [expr {$mb_bottom + 0.5}] [expr {$x_tap + $tap}] [expr {$plan(n2_top) - 0.5}]
    rect nwell [expr {$left - 0.8}] [expr {$mb_bottom - 0.7}] \
        [expr {$x_tap + $tap + 0.8}] [expr {$plan(n2_top) + 1.0}]

    set y $plan(y_n2_gc)
    via1 [strip_x $mb 0] $y
    via1 [strip_x $mb 2] $y
    via1 [expr {$x_tap + $tap / 2.0}] $y
    to_column [expr {[strip_x $mb 0] - 0.13}] $y $plan(x_gc)

    set y $plan(y_n2_nc)
    via1 [strip_x $mnc 1] $y
    via1 [strip_x $mb 1] $y
    hwire metal2 [expr {[strip_x $mnc 1] - 0.13}] [expr {[strip_x $mb 1] + 0.13}] $y 0.4

    # XMB's gate reaches dc through RLINK, a 0.3 um square of metal1 marked as a resistor, which
    # gives the loop bench two nets to put its probe between
    set y_gate [gate_bar $mb $mb top]
    set x_link [expr {[dict get $mb right] + 0.3}]
    hwire metal1 [expr {[dict get $mb right] - 0.5}] [expr {$x_link + 1.2}] $y_gate 0.3
    rect rmetal1 $x_link [expr {$y_gate - 0.15}] [expr {$x_link + 0.3}] [expr {$y_gate + 0.15}]
    set x_via [expr {$x_link + 0.9}]
    via1 $x_via $y_gate
    to_column $x_via $y_gate $plan(x_dc)

    # PMOS row below the n-tap bar: XMPU2, XMPU1 and XMA, bottoms aligned
    set p2 [row {bias_mpu bias_mpu bias_ma} $plan(left) $plan(p2_bottom) bottom]
    lassign $p2 mpu2 mpu1 ma
    extend $mpu1 1 $plan(n_tap_bar)
    extend $ma 0 $plan(n_tap_bar)
    extend $ma 2 $plan(n_tap_bar)

    # pu between the stacked pull-ups
    hwire metal1 [expr {[strip_x $mpu2 1] - 0.115}] [expr {[strip_x $mpu1 0] + 0.115}] [dict get $mpu2 y] 0.23

    # st from XMPU2 to its column on the left
    set x_via [strip_x $mpu2 0]
    via1 $x_via [dict get $mpu2 y]
    to_column $x_via [dict get $mpu2 y] $plan(x_st)
    vwire metal3 $plan(x_st) $plan(y_n2_st) [dict get $mpu2 y] 0.3

    # vbn on the pull-up gates, gc on XMA's gate, dc on its drain
    set y_pu [gate_bar $mpu2 $mpu1 bottom]
    set x_via [expr {[strip_x $mpu1 1] - 1.0}]
    via1 $x_via $y_pu
    vwire metal2 $x_via $plan(y_p2_vbn) $y_pu 0.3
    to_column [expr {$x_via - 0.15}] $plan(y_p2_vbn) $plan(x_vbn)

    set y_gc [gate_bar $ma $ma bottom]
    set x_via [expr {[dict get $ma right] - 0.4}]
    via1 $x_via $y_gc
    to_column $x_via $y_gc $plan(x_gc)

    via1 [strip_x $ma 1] [dict get $ma y]
    to_column [strip_x $ma 1] [dict get $ma y] $plan(x_dc)

    # Loop capacitor over XMA, mirrored so that its bottom plate's metal4 strip lies on the left,
    # clear of the top plate's run to the dc column; the bottom plate drops onto the n-tap bar.
    put bias_cloop $plan(x_cap) $plan(y_cap) h
    hwire metal4 [expr {$plan(x_cap) + 3.5}] [expr {$plan(x_dc) + 0.2}] $plan(y_cap_dc) 0.6
    via3 $plan(x_dc) $plan(y_cap_dc)
    set y [expr {$plan(n_tap_bar) + $tap / 2.0}]
    rect metal3 [expr {$plan(x_cap_vdd) - 0.8}] [expr {$plan(y_cap) + 3.0}] \
        [expr {$plan(x_cap_vdd) + 0.8}] [expr {$y + 0.3}]
    foreach x [list [expr {$plan(x_cap_vdd) - 0.4}] [expr {$plan(x_cap_vdd) + 0.4}]] {
        via1 $x $y
        via2 $x $y
    }

    # PMOS row under the vdd rail: XMPT, XMPA and XMPB, sources up to the rail
    set p1 [row {bias_mpt bias_mpa bias_mpb} $plan(left) $plan(p1_bottom) bottom]
    lassign $p1 mpt mpa mpb
    set y_vdd [expr {$H - $rail / 2.0}]
    for {set k 0} {$k <= [dict get $mpt nf]} {incr k} {
        if {$k % 2 == 0} {
            extend $mpt $k $y_vdd
        } else {
            extend $mpt $k [band_y $mpt bottom]
        }
    }
    extend $mpa 0 $y_vdd
    extend $mpa 1 [band_y $mpa bottom]
    extend $mpb 1 $y_vdd

    # vbt from XMPT's gate up over the row, to its column and the right edge
    set y_vbt [gate_bar $mpt $mpt bottom]
    set x_via [strip_x $mpt 9]
    via1 $x_via $y_vbt
    vwire metal2 $x_via $y_vbt $plan(y_vbt) 0.3
    hwire metal2 [expr {$x_via - 0.15}] $W $plan(y_vbt) 0.4
    via2 $plan(x_vbt) $plan(y_vbt)
    pin vbt metal2 [expr {$W - 0.5}] [expr {$plan(y_vbt) - 0.2}] $W [expr {$plan(y_vbt) + 0.2}]

    # vpm from the XMPA and XMPB gates to its column
    set y_vpm [gate_bar $mpa $mpb bottom]
    set x_via [strip_x $mpb 1]
    via1 $x_via $y_vpm
    to_column $x_via $y_vpm $plan(x_vpm)

    # vbn from XMPB's drain
    set y_vbn [dict get $mpb y]
    via1 [strip_x $mpb 0] $y_vbn
    to_column [strip_x $mpb 0] $y_vbn $plan(x_vbn)

    # columns
    vwire metal3 $plan(x_vbn) [band_y $first top] $y_vbn 0.3
    vwire metal3 $plan(x_vpm) $plan(y_beta_vpm) $y_vpm 0.3
    vwire metal3 $plan(x_vbt) $plan(y_n2_vbt) $plan(y_vbt) 0.3
    vwire metal3 $plan(x_dc) $plan(y_n2_dc) [dict get $ma y] 0.3

    # XRB, five segments in series under XRC: sb comes in at the top of the first segment
    # and vss leaves at the bottom of the last
    set half [expr {$size(rb_width) / 2.0 - 0.2}]
    lassign [resistor bias_rb rb $plan(y_rb) [expr {2 * $half}]] x_first x_last y_bottom y_top
    via1 $x_first $y_top
    vwire metal2 $x_first $plan(y_beta_sb) $y_top 0.4
    hwire metal2 [expr {[strip_x $first 0] - 0.13}] [expr {$x_first + 0.2}] $plan(y_beta_sb) 0.5
    rect metal1 [expr {$x_last - $half}] $y_rail [expr {$x_last + $half}] $y_bottom

    # XRC, ten segments in series: gc and vdd both leave at the top
    lassign [resistor bias_rc rc $plan(y_rc) 0.25] x_first x_last y_bottom y_top
    via1 $x_first $y_top
    to_column $x_first $y_top $plan(x_gc)
    vwire metal3 $plan(x_gc) $plan(y_n2_gc) $y_top 0.3
    vwire metal1 $x_last $y_top $y_vdd 0.25

    # supply pins
    pin vdd metal1 1.0 [expr {$H - $rail}] 3.0 $H
    pin vss metal1 1.0 0 3.0 $rail

    select clear
    return [list 0.0 0.0 $W $H]
}

# Batch run: draw the block and write its GDS, unless the top level sourced this file
draw::batch wurtrim_bias bias::draw
