# Wurtrim core layout: the OTA and the trim DAC, drawn from the SKY130 device generators

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# OTA

namespace eval ota {
    namespace path ::draw

    # Device sizes in um. Split devices keep the schematic's totals: the pair is
    # 4 x 35 per side, the mirror 4 x 16, XM7 2 x 80 and XM6 2 x 320.
    variable size
    array set size {
        pair_finger        8.75
        pair_length        2.0
        pair_fingers       4
        pair_dummy_fingers 2

        mirror_finger      8.0
        mirror_length      1.0
        mirror_fingers     2

        load_finger        4.0
        load_length        1.0
        load_fingers       20
        tail_fingers       5
        reference_fingers  4

        stage_finger       16.0
        stage_length       0.5
        stage_fingers      20
        cascode_finger     10.0
        cascode_length     0.5
        cascode_fingers    20
        bias_n_finger      5.0
        bias_n_length      0.5
        bias_triode_finger 1.05
        bias_triode_length 0.5
        clamp_finger       4.0
        clamp_length       0.5

        rz_width           1.41
        rz_length          8.0
        cc_side            24.25
    }

    # Floorplan in um, origin at the lower left corner of the cell
    variable plan
    array set plan {
        width         78.0
        height        69.9
        rail          2.0
        ring          0.6
        ring_inset    0.3
        margin        1.6
        gap           0.6

        p_ring_top    34.3
        n_ring_bottom 36.3
        n_tap_bar     60.2
        p_tap_bar     21.0
        p_tap_left    29.3

        y_stage       12.0
        y_bias_triode 22.0
        y_nrow        27.8
        y_cc          49.0
        y_pair_low    42.4
        y_pair_high   54.6
        y_load        64.6

        x_rz          29.9
        x_stage       31.7
        x_bias_n      5.07
        x_bias_triode 7.0
        x_cascode     21.955
        x_clamp       40.0
        y_clamp       28.6
        cc_right      28.46

        x_vcn         5.215
        x_out         28.76
        x_nz          27.4
        x_cas         35.0
        x_inn         51.0
        x_inp         53.0
        x_n1          74.0
        x_n2          75.5
    }

    variable devices [dict create]
}

# Device cells

proc ota::make_devices {} {
    variable size
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt

    device ota_pair $plvt [list w $size(pair_finger) l $size(pair_length) nf $size(pair_fingers) guard 0]
    device ota_pair_dummy $plvt [list w $size(pair_finger) l $size(pair_length) nf $size(pair_dummy_fingers) guard 0]
    device ota_mirror $nlvt [list w $size(mirror_finger) l $size(mirror_length) nf $size(mirror_fingers) guard 0]
    device ota_mirror_dummy $nlvt [list w $size(mirror_finger) l $size(mirror_length) nf $size(mirror_fingers) guard 0]
    device ota_load $pfet [list w $size(load_finger) l $size(load_length) nf $size(load_fingers) guard 0]
    device ota_tail $pfet [list w $size(load_finger) l $size(load_length) nf $size(tail_fingers) guard 0]
    device ota_bias_p $pfet [list w $size(load_finger) l $size(load_length) nf 1 guard 0]
    device ota_reference $pfet [list w $size(load_finger) l $size(load_length) nf $size(reference_fingers) guard 0]
    device ota_load_dummy $pfet [list w $size(load_finger) l $size(load_length) nf 1 guard 0]
    device ota_stage $nlvt [list w $size(stage_finger) l $size(stage_length) nf $size(stage_fingers) guard 0]
    device ota_cascode $nfet [list w $size(cascode_finger) l $size(cascode_length) nf $size(cascode_fingers) guard 0]
    device ota_bias_n $nfet [list w $size(bias_n_finger) l $size(bias_n_length) nf 1 guard 0]
    device ota_bias_triode $nfet [list w $size(bias_triode_finger) l $size(bias_triode_length) nf 1 guard 0]
    device ota_clamp $nfet [list w $size(clamp_finger) l $size(clamp_length) nf 1 guard 0]
    device ota_rz sky130_fd_pr__res_high_po_1p41 [list w $size(rz_width) l $size(rz_length) guard 0]
    device ota_cc sky130_fd_pr__cap_mim_m3_1 [list w $size(cc_side) l $size(cc_side)]
}

# Placement and transistor geometry

# Join the gate contacts of every finger on one side into a single bar.
proc ota::gate_bar {info side {x1 ""} {x2 ""}} {
    if {$x1 eq ""} {set x1 [expr {[strip_x $info 0] + 0.165}]}
    if {$x2 eq ""} {set x2 [expr {[strip_x $info [dict get $info nf]] - 0.165}]}
    hwire metal1 $x1 $x2 [band_y $info $side] 0.23
}

# Cover a dummy with metal1 so that its gate, source and drain form one net.
proc ota::dummy_fill {info {y1 ""} {y2 ""}} {
    set half [expr {[dict get $info w] / 2.0 + [dict get $info gate] + 0.165}]
    if {$y1 eq ""} {set y1 [expr {[dict get $info y] - $half}]}
    if {$y2 eq ""} {set y2 [expr {[dict get $info y] + $half}]}
    rect metal1 [dict get $info left] $y1 [dict get $info right] $y2
}

# Taps

proc ota::tap_ring {tap contact x1 y1 x2 y2} {
    variable plan
    set w $plan(ring)
    tap_bar $tap $contact $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_bar $tap $contact $x1 [expr {$y2 - $w}] $x2 $y2
    tap_bar $tap $contact $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap_bar $tap $contact [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}

# Top cell

proc ota::draw {} {
    variable size
    variable plan
    variable devices

    set W $plan(width)
    set H $plan(height)
    set gap $plan(gap)

    make_devices

    load wurtrim_ota -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # rails, rings and well
    rect metal1 0 0 $W $plan(rail)
    rect metal1 0 [expr {$H - $plan(rail)}] $W $H
    set ring_left $plan(ring_inset)
    set ring_right [expr {$W - $plan(ring_inset)}]
    set ring_inner_left [expr {$ring_left + $plan(ring)}]
    set ring_inner_right [expr {$ring_right - $plan(ring)}]
    tap_ring psd psc $ring_left 0.7 $ring_right [expr {$plan(p_ring_top) + $plan(ring)}]
    tap_ring nsd nsc $ring_left $plan(n_ring_bottom) $ring_right [expr {$H - 0.7}]
    rect nwell 0.1 [expr {$plan(n_ring_bottom) - 0.3}] [expr {$W - 0.1}] [expr {$H - 0.5}]

    # The extra bars keep the pair and XM6 within the 15 um latch-up reach of a tap.
    tap_bar nsd nsc $ring_inner_left $plan(n_tap_bar) $ring_inner_right [expr {$plan(n_tap_bar) + $plan(ring)}]
    tap_bar psd psc $plan(p_tap_left) $plan(p_tap_bar) $ring_inner_right [expr {$plan(p_tap_bar) + $plan(ring)}]

    # vbp row: dummy, XM12, XM9, XM7 in two pieces, XM5, dummy
    # The diode XM12 sits next to the vbp pin, so the bias block's sink current leaves it by a short
    # path and the gate bar under the copies carries no DC current to shift their gates.
    set y $plan(y_load)
    set x $plan(margin)
    set row {}
    foreach name {ota_load_dummy ota_reference ota_bias_p ota_load ota_load ota_tail ota_load_dummy} {
        set info [put_mos $name $x $y]
        lappend row $info
        set x [expr {[dict get $info right] + $gap}]
    }
    lassign $row load_dummy_left reference bias_p load_a load_b tail load_dummy_right
    dummy_fill $load_dummy_left "" [expr {$H - $plan(rail)}]
    dummy_fill $load_dummy_right "" [expr {$H - $plan(rail)}]

    # vbp row sources to the vdd rail
    set y_vdd [expr {$y + 1.0}]
    set y_rail [expr {$H - $plan(rail) / 2.0}]
    set active [list $reference $bias_p $load_a $load_b $tail]
    foreach info $active {
        strap $info 0 $y_vdd
    }
    hwire metal2 [expr {[dict get $reference left] - 0.45}] [expr {[dict get $tail right] + 0.45}] $y_vdd 0.5
    set stubs {}
    foreach info $active {
        lappend stubs [expr {[dict get $info left] - $gap / 2.0}]
    }
    lappend stubs [expr {[dict get $tail right] + $gap / 2.0}]
    foreach xs $stubs {
        vwire metal2 $xs $y_vdd $y_rail 0.5
        via_array via1 $xs $y_rail 2 3
    }

    # vbp row drains: vcn, out, tail
    set y_drain [expr {$y - 1.0}]
    set x_vcn_upper [strip_x $bias_p 1]
    strap $bias_p 1 $y_drain [expr {$x_vcn_upper - 0.2}]
    strap $load_a 1 $y_drain
    strap $load_b 1 $y_drain
    hwire metal2 [strip_x $load_a 1] [strip_x $load_b [expr {[dict get $load_b nf] - 1}]] $y_drain 1.0
    strap $tail 1 $y_drain

    # vbp gate bar, pin on the left edge
    set vbp_left [expr {[strip_x $reference 0] + 0.165}]
    gate_bar $reference bottom $vbp_left [expr {[strip_x $tail [dict get $tail nf]] - 0.165}]
    set y_vbp [band_y $reference bottom]
    via_array via1 [expr {$vbp_left + 0.36}] $y_vbp 2 1
    hwire metal2 0 [expr {$vbp_left + 0.65}] $y_vbp 0.36
    pin vbp metal2 0 [expr {$y_vbp - 0.18}] 0.5 [expr {$y_vbp + 0.18}]

    # XM12 drain strips straight down to the gate bar
    for {set k 1} {$k < [dict get $reference nf]} {incr k 2} {
        set xs [strip_x $reference $k]
        rect metal1 [expr {$xs - 0.115}] $y_vbp [expr {$xs + 0.115}] [expr {[dict get $reference bottom] + 0.2}]
    }

    # input pair: D A B B A D over D B A A B D, A is XM1 and B is XM2
    set row_width [expr {2 * [dict get $devices ota_pair_dummy width] \
        + 4 * [dict get $devices ota_pair width] + 5 * $gap}]
    set pair_left [expr {$W - $plan(margin) - $row_width}]
    set y_inn [expr {$plan(y_pair_high) - 5.6}]
    set y_inp [expr {$plan(y_pair_high) - 6.5}]
    set pieces {}
    set pair_dummies {}
    foreach {y order} [list $plan(y_pair_high) {A B B A} $plan(y_pair_low) {B A A B}] {
        set x $pair_left
        set info [put_mos ota_pair_dummy $x $y]
        lappend pair_dummies $info
        set x [expr {[dict get $info right] + $gap}]
        foreach side $order {
            set info [put_mos ota_pair $x $y]
            dict set info side $side
            lappend pieces $info
            set x [expr {[dict get $info right] + $gap}]
        }
        lappend pair_dummies [put_mos ota_pair_dummy $x $y]
    }

    # pair dummies, each column filled down to the n-tap ring
    foreach info [lrange $pair_dummies 0 1] {
        dummy_fill $info [expr {$plan(n_ring_bottom) + 0.3}] ""
    }

    # pair tracks: tail, n1 and n2 in each row, inn and inp between the rows
    set x_tail [expr {[dict get $tail x] + 0.3}]
    set active_left [dict get [lindex $pieces 0] left]
    set active_right [dict get [lindex $pieces 3] right]
    foreach y [list $plan(y_pair_high) $plan(y_pair_low)] {
        hwire metal2 $active_left $active_right [expr {$y + 2.5}] 0.5
        hwire metal2 $active_left [expr {$plan(x_n1) + 0.3}] $y 0.5
        hwire metal2 $active_left [expr {$plan(x_n2) + 0.3}] [expr {$y - 2.5}] 0.5
        via2 $x_tail [expr {$y + 2.5}]
        via2 $plan(x_n1) $y
        via2 $plan(x_n2) [expr {$y - 2.5}]
    }
    hwire metal2 $active_left $active_right $y_inn 0.4
    hwire metal2 $active_left $active_right $y_inp 0.4

    # Gate stubs of the upper row sit left of centre and those of the lower row right of it,
    # so the two rows can cross the channel to either input track.
    foreach info $pieces {
        set y [dict get $info y]
        strap $info 0 [expr {$y + 2.5}]
        if {[dict get $info side] eq "A"} {
            strap $info 1 $y
            set y_gate $y_inn
        } else {
            strap $info 1 [expr {$y - 2.5}]
            set y_gate $y_inp
        }
        if {$y == $plan(y_pair_high)} {
            set side bottom
            set xg [expr {[dict get $info x] - 2.0}]
        } else {
            set side top
            set xg [expr {[dict get $info x] + 2.0}]
        }
        gate_bar $info $side
        vwire metal1 $xg [band_y $info $side] $y_gate 0.3
        via1 $xg $y_gate
    }

    # tail from XM5 down through both pair rows
    via2 $x_tail $y_drain
    vwire metal3 $x_tail $y_drain [expr {$plan(y_pair_low) + 2.5}] 0.3

    # inputs leave on the bottom edge in metal3
    foreach name {inn inp} y_track [list $y_inn $y_inp] {
        set xp $plan(x_$name)
        via2 $xp $y_track
        vwire metal3 $xp 0 $y_track 0.3
        pin $name metal3 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.5
    }

    # NMOS row: XM10, XM8, XM13, then the mirror as a common centroid, D A B B A A B B A D with A as XM3
    set y $plan(y_nrow)
    set bias_n [put_mos ota_bias_n $plan(x_bias_n) $y]
    set cascode [put_mos ota_cascode $plan(x_cascode) $y]
    set clamp [put_mos ota_clamp $plan(x_clamp) $plan(y_clamp)]
    set mirror_width [dict get $devices ota_mirror width]
    set x [expr {$W - $plan(margin) - 10 * $mirror_width - 9 * $gap}]
    set mirror {}
    foreach side {D A B B A A B B A D} {
        if {$side eq "D"} {
            set info [put_mos ota_mirror_dummy $x $y]
        } else {
            set info [put_mos ota_mirror $x $y]
        }
        dict set info side $side
        lappend mirror $info
        set x [expr {[dict get $info right] + $gap}]
    }

    # mirror wiring, n1 and n2 leave on the right edge
    set y_m_n1 [expr {$y + 2.5}]
    set y_m_n2 $y
    set y_m_vss [expr {$y - 2.5}]
    foreach info $mirror {
        switch [dict get $info side] {
            D {dummy_fill $info "" [expr {$plan(p_ring_top) + 0.3}]}
            A {strap $info 0 $y_m_vss; strap $info 1 $y_m_n1}
            B {strap $info 0 $y_m_vss; strap $info 1 $y_m_n2}
        }
    }
    set first [lindex $mirror 1]
    set last [lindex $mirror 8]
    set mirror_left [dict get $first left]
    gate_bar $first top "" [expr {[strip_x $last [dict get $last nf]] - 0.165}]
    set xg [expr {[dict get $first x] + 0.3}]
    via1 $xg [band_y $first top]
    vwire metal2 $xg $y_m_n1 [band_y $first top] 0.3
    set x_ring_right [expr {$ring_right - $plan(ring) / 2.0}]
    set x_clamp_n1 [strip_x $clamp 0]
    set x_clamp_n2 [strip_x $clamp 1]
    hwire metal2 [expr {$x_clamp_n1 - 0.13}] $W $y_m_n1 0.5
    hwire metal2 [expr {$x_clamp_n2 - 0.13}] $W $y_m_n2 0.5
    hwire metal2 $mirror_left $x_ring_right $y_m_vss 0.5
    via_array via1 $x_ring_right $y_m_vss 1 2
    pin n1 metal2 [expr {$W - 0.5}] [expr {$y_m_n1 - 0.25}] $W [expr {$y_m_n1 + 0.25}]
    pin n2 metal2 [expr {$W - 0.5}] [expr {$y_m_n2 - 0.25}] $W [expr {$y_m_n2 + 0.25}]

    # XM8: out on the odd strips, cas on the even strips, vcn on the top bar
    set y_out [expr {$y + 2.5}]
    set y_cas_upper [expr {$y - 2.5}]
    set nf [dict get $cascode nf]
    strap $cascode 1 $y_out
    strap $cascode 0 $y_cas_upper
    hwire metal2 [strip_x $cascode 1] [strip_x $cascode [expr {$nf - 1}]] $y_out 1.0
    hwire metal2 [strip_x $cascode 0] [strip_x $cascode $nf] $y_cas_upper 1.0
    gate_bar $cascode top

    # XM13 in the gap between XM8 and the mirror, on the n1 and n2 tracks where they start, so that
    # it adds little wire to either node. It sits 0.8 um above the row's centre line, where its
    # strips reach both tracks, and its gate joins XM8's vcn bar.
    via1 $x_clamp_n1 $y_m_n1
    via1 $x_clamp_n2 $y_m_n2
    set x_clamp_gate [dict get $clamp x]
    vwire metal1 $x_clamp_gate [band_y $clamp top] [band_y $cascode top] 0.23
    hwire metal1 [expr {[strip_x $cascode $nf] - 0.3}] [expr {$x_clamp_gate + 0.115}] [band_y $cascode top] 0.23

    # XM10: vcn on strip 0 and the gate, rep on strip 1
    set x_vcn $plan(x_vcn)
    set y_vcn_strip [expr {$y + 1.5}]
    set y_rep_strip [expr {$y - 1.5}]
    set y_bias_band [band_y $bias_n top]
    set y_cascode_band [band_y $cascode top]
    via1 [strip_x $bias_n 0] $y_vcn_strip
    via1 [dict get $bias_n x] $y_bias_band
    rect metal2 [expr {[strip_x $bias_n 0] - 0.13}] [expr {$y_vcn_strip - 0.18}] \
        [expr {[dict get $bias_n x] + 0.13}] [expr {$y_bias_band + 0.18}]
    rect metal2 [expr {$x_vcn - 0.2}] $y_bias_band [expr {$x_vcn + 0.2}] [expr {$y_cascode_band + 0.175}]
    hwire metal2 [expr {$x_vcn - 0.2}] [expr {[dict get $cascode left] + 0.6}] $y_cascode_band 0.35
    via1 [expr {[dict get $cascode left] + 0.5}] $y_cascode_band

    # vcn from XM9 down to XM8's gate track, in metal2 under Cc
    vwire metal2 $x_vcn_upper $y_cascode_band $y_drain 0.3

    # XM11 below and right of XM10: rep on strip 0, vss on strip 1, vcn on the top contact
    set y_triode $plan(y_bias_triode)
    set triode [put_mos ota_bias_triode $plan(x_bias_triode) $y_triode]
    set x_rep [strip_x $bias_n 1]
    via1 $x_rep $y_rep_strip
    vwire metal2 $x_rep $y_triode $y_rep_strip 0.3
    hwire metal2 [expr {$x_rep - 0.15}] [expr {[strip_x $triode 0] + 0.15}] $y_triode 0.3
    via1 [strip_x $triode 0] $y_triode

    set x_triode_gate [dict get $triode x]
    set y_triode_band [band_y $triode top]
    via1 $x_triode_gate $y_triode_band
    vwire metal2 $x_triode_gate $y_triode_band [expr {$y_cascode_band + 0.175}] 0.3

    set x_triode_source [strip_x $triode 1]
    via1 $x_triode_source $y_triode
    vwire metal2 $x_triode_source [expr {$plan(rail) / 2.0}] $y_triode 0.3
    via1 $x_triode_source [expr {$plan(rail) / 2.0}]

    # Cc sits in the n-well beside the pair, mirrored so that the via stack on its
    # bottom plate lands at the left edge, clear of the out and nz routes. The generator's
    # bottom plate is 1.86 um wider than the MIM, and its right edge meets the out column.
    set cc_half [expr {$size(cc_side) / 2.0 + 0.93}]
    set cc_x [expr {$plan(cc_right) - $cc_half}]
    put ota_cc $cc_x $plan(y_cc) h

    # second stage row: Rz, XM6 in two pieces
    set y $plan(y_stage)
    put ota_rz $plan(x_rz) $y
    set stage_a [put_mos ota_stage $plan(x_stage) $y]
    set stage_b [put_mos ota_stage [expr {[dict get $stage_a right] + $gap}] $y]

    # XM6: cas on the odd strips, vss on the even strips, n2 on the top bar
    set nf [dict get $stage_b nf]
    set y_cas [expr {$y + 4.0}]
    set y_stage_vss [expr {$y - 4.0}]
    foreach info [list $stage_a $stage_b] {
        strap $info 1 $y_cas
        strap $info 0 $y_stage_vss
    }
    hwire metal2 [strip_x $stage_a 1] [strip_x $stage_b [expr {$nf - 1}]] $y_cas 1.0
    hwire metal2 [strip_x $stage_a 0] [strip_x $stage_b $nf] $y_stage_vss 0.5
    set y_vss_rail [expr {$plan(rail) / 2.0}]
    foreach xs [list [dict get $stage_a x] [dict get $stage_b x] [expr {[dict get $stage_a right] + $gap / 2.0}]] {
        vwire metal2 $xs $y_vss_rail $y_stage_vss 0.6
        via_array via1 $xs $y_vss_rail 2 3
    }
    set y_n2 [band_y $stage_a top]
    gate_bar $stage_a top "" [expr {[strip_x $stage_b $nf] - 0.165}]
    foreach info [list $stage_a $stage_b] {
        via1 [expr {[dict get $info x] - 4.0}] $y_n2
        via1 [expr {[dict get $info x] + 4.0}] $y_n2
    }

    # n2 from the pair and the mirror down to XM6 and the top of Rz
    set x_rz $plan(x_rz)
    set rz_head [expr {$size(rz_length) / 2.0 + 0.7}]
    set y_rz_top [expr {$y + $rz_head}]
    vwire metal3 $plan(x_n1) $y_m_n1 $plan(y_pair_high) 0.3
    via2 $plan(x_n1) $y_m_n1
    vwire metal3 $plan(x_n2) $y_n2 [expr {$plan(y_pair_high) - 2.5}] 0.3
    via2 $plan(x_n2) $y_m_n2
    via2 $plan(x_n2) $y_n2
    hwire metal2 [expr {$x_rz - 0.2}] [expr {$plan(x_n2) + 0.2}] $y_n2 0.5
    vwire metal2 $x_rz $y_rz_top $y_n2 0.4
    via1 $x_rz $y_rz_top

    # The out and cas columns carry the second stage's 0.6 mA at ff_hot. Six via2 cuts at each end
    # and the 1 um straps keep it within half the kit's limits derated to 105 C.

    # cas from XM6 up to XM8
    via_array via2 $plan(x_cas) $y_cas 3 2
    via_array via2 $plan(x_cas) $y_cas_upper 3 2
    vwire metal3 $plan(x_cas) $y_cas $y_cas_upper 0.6

    # out: XM7 and XM8 drains and the bottom plate of Cc, pin on the left edge
    # The out column runs down the right edge of the bottom plate, outside the MIM itself.
    via_array via2 $plan(x_out) $y_drain 3 2
    via_array via2 $plan(x_out) $y_out 3 2
    vwire metal3 $plan(x_out) $y_out $y_drain 0.6
    hwire metal3 0 [expr {$cc_x - $cc_half + 0.4}] $plan(y_cc) 0.6
    pin out metal3 0 [expr {$plan(y_cc) - 0.3}] 0.5 [expr {$plan(y_cc) + 0.3}]

    # nz: top plate of Cc down to the bottom of Rz
    set y_rz_bottom [expr {$y - $rz_head}]
    set y_nz [expr {$y_rz_bottom + 0.7}]
    via1 $x_rz [expr {$y_rz_bottom - 0.6}]
    vwire metal2 $x_rz [expr {$y_rz_bottom - 0.6}] $y_rz_bottom 0.4
    via2 $x_rz $y_rz_bottom
    vwire metal3 $x_rz $y_rz_bottom $y_nz 0.4
    via3 $x_rz $y_nz
    vwire metal4 $plan(x_nz) [expr {$y_nz - 0.3}] [expr {$plan(y_cc) - $size(cc_side) / 2.0 + 1.0}] 0.6
    hwire metal4 [expr {$plan(x_nz) - 0.3}] [expr {$x_rz + 0.25}] $y_nz 0.6

    # supply pins
    pin vdd metal1 1.0 [expr {$H - $plan(rail)}] 3.0 $H
    pin vss metal1 1.0 0 3.0 $plan(rail)

    select clear
    return [list 0.0 0.0 $W $H]
}

# Trim DAC

namespace eval trimdac {
    namespace path {::draw ::tcl::mathop ::tcl::mathfunc}

    variable cell wurtrim_trimdac
    variable prefix trimdac_

    # cell outline and rails
    variable width 62.0
    variable railHeight 1.6

    # logic rows: nmos above vss, pmos below the unit array
    variable logicLeft 2.0
    variable logicPitch 2.5
    variable sliceSites 4
    variable nmosRow 4.3
    variable pmosRow 19.8
    variable ringReach 3.0
    variable ringSide 1.5
    variable gateReach 0.7

    # routing channel between the rows, met3 tracks
    variable trackPitch 0.7
    variable lowerTrack 8.2
    variable upperTrack 12.4
    variable channelTrack 23.7

    # unit array
    variable unitLeft 7.5
    variable unitPitchX 5.2
    variable unitPitchY 4.2
    variable unitBottom 29.5
    variable unitRingGap 1.4
    variable unitRingSide 3.19
    variable groupColumn 0.8
    variable vddTop 53.3

    # Rows are listed top to bottom. A digit is the group (trim bit) of a unit and d a dummy.
    # Every group is point-symmetric about the centre except group 0, which has one unit.
    variable unitMap {
        {d d d d d d d d d d}
        {d 3 4 1 4 4 2 4 3 d}
        {d 4 3 4 2 d 4 3 4 d}
        {d 4 3 4 0 2 4 3 4 d}
        {d 3 4 2 4 4 1 4 3 d}
        {d d d d d d d d d d}
    }

    # row offsets of the met3 tracks over each unit row
    variable unitTrack {group0 -1.75 group1 -1.05 group2 -0.35 vbt 0.35 group3 1.05 group4 1.75}

    # sign switch drains
    variable signDrain {1 n1 2 n2}

    # device geometry from the generator: contact centres beside and beyond the gate
    variable logicContact 0.22
    variable polyContact {n 0.275 p 0.32}
    variable unitContact 2.145
    variable unitGate 0.57
}

# Geometry helpers

proc trimdac::via1 {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
    rect m2 [- $x 0.14] [- $y 0.18] [+ $x 0.14] [+ $y 0.18]
}

proc trimdac::via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect m2 [- $x 0.14] [- $y 0.19] [+ $x 0.14] [+ $y 0.19]
    rect m3 [- $x 0.19] [- $y 0.19] [+ $x 0.19] [+ $y 0.19]
}

proc trimdac::vertical {x y1 y2} {
    rect m2 [- $x 0.14] [min $y1 $y2] [+ $x 0.14] [max $y1 $y2]
}

proc trimdac::horizontal {y x1 x2} {
    rect m3 [- [min $x1 $x2] 0.19] [- $y 0.19] [+ [max $x1 $x2] 0.19] [+ $y 0.19]
}

# Device cells

proc trimdac::device {name model parameters} {
    variable prefix
    set cellName $prefix$name
    if {[lsearch -exact [cellname list allcells] $cellName] >= 0} {
        return $cellName
    }
    set parameters [dict merge [sky130::${model}_defaults] $parameters]
    magic::suspendall
    cellname create $cellName
    magic::pushstack $cellName
    box values 0 0 0 0
    sky130::${model}_draw $parameters
    property library sky130
    property gencell $model
    property parameters $parameters
    magic::popstack
    magic::resumeall
    return $cellName
}

# Guard rings come from the kit's own ring procedure, so taps and contacts match the devices.
proc trimdac::ring {name tap width height} {
    variable prefix
    set cellName $prefix$name
    if {[lsearch -exact [cellname list allcells] $cellName] >= 0} {
        return $cellName
    }
    if {$tap eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set parameters [dict merge $sky130::ruleset $types {viagt 100 viagb 100}]
    magic::suspendall
    cellname create $cellName
    magic::pushstack $cellName
    box values 0 0 0 0
    sky130::guard_ring $width $height $parameters
    magic::popstack
    magic::resumeall
    return $cellName
}

proc trimdac::place {cellName x y} {
    box values 0 0 0 0
    return [getcell $cellName child 0 0 parent [grid $x]um [grid $y]um]
}

# Logic rows

proc trimdac::site {slice position} {
    variable logicLeft
    variable logicPitch
    variable sliceSites
    return [+ $logicLeft [* $logicPitch [+ [* $slice $sliceSites] $position]]]
}

proc trimdac::slot {slice position side} {
    return [+ [site $slice $position] [lindex {1.2 1.75} $side]]
}

# channel track of each net
proc trimdac::trackOf {net} {
    switch -regexp -- $net {
        {^bus$}         {return 0}
        {^trim}         {return 1}
        {^bit[0-9]$}    {return 2}
        {^bit[0-9]_b$}  {return 3}
        {^group|^n1$}   {return 4}
        {^n2$|^vss$}    {return 5}
    }
    error "no channel track for $net"
}

# Only the lower bus track runs the full width. The upper one stays in its slice to keep
# the bus light, because the bus always hangs on n1 or n2.
proc trimdac::trackKey {half net slice} {
    if {$net eq "bus" && $half eq "lower"} {set slice all}
    return [list $half [trackOf $net] $slice]
}

proc trimdac::trackY {half index} {
    variable lowerTrack
    variable upperTrack
    variable trackPitch
    set base [expr {$half eq "lower" ? $lowerTrack : $upperTrack}]
    return [+ $base [* $index $trackPitch]]
}

proc trimdac::land {half net slice x} {
    variable tracks
    set key [trackKey $half $net $slice]
    via2 $x [trackY $half [trackOf $net]]
    dict lappend tracks $key $x
}

# One transistor of a logic row with its gate pad and stubs.
# nmos terminals go up to the lower tracks (sources on vss down to the rail),
# pmos terminals go down to the upper tracks (sources on vdd up to their ring).
proc trimdac::logic {slice position row cellName drain gate source} {
    variable nmosRow
    variable pmosRow
    variable ringReach
    variable railHeight
    variable gateReach
    variable logicContact
    variable polyContact

    set x [site $slice $position]
    set y [expr {$row eq "n" ? $nmosRow : $pmosRow}]
    place $cellName $x $y

    set parameters [cellname list property $cellName parameters]
    set reach [+ [/ [dict get $parameters w] 2.0] [dict get $polyContact $row]]
    if {$row eq "n"} {
        set gateY [+ $y $reach]
        set spareY [- $y $reach]
        set half lower
    } else {
        set gateY [- $y $reach]
        set spareY [+ $y $reach]
        set half upper
    }
    rect m1 $x [- $gateY 0.115] [+ $x $gateReach 0.13] [+ $gateY 0.115]

    # The unused gate contact alone is below the met1 minimum area.
    rect m1 [- $x 0.145] [- $spareY 0.115] [+ $x 0.45] [+ $spareY 0.115]

    foreach {net tx ty} [list $drain [- $x $logicContact] $y \
                             $gate [+ $x $gateReach] $gateY \
                             $source [+ $x $logicContact] $y] {
        via1 $tx $ty
        if {$net eq "vss" && $row eq "n"} {
            set railY [/ $railHeight 2.0]
            vertical $tx $ty $railY
            via1 $tx $railY
        } elseif {$net eq "vdd"} {
            set ringY [+ $y $ringReach]
            vertical $tx $ty $ringY
            via1 $tx $ringY
        } else {
            vertical $tx $ty [trackY $half [trackOf $net]]
            land $half $net $slice $tx
        }
    }
}

# Unit array

proc trimdac::unitX {column} {
    variable unitLeft
    variable unitPitchX
    return [+ $unitLeft [* $column $unitPitchX]]
}

proc trimdac::unitY {row} {
    variable unitBottom
    variable unitPitchY
    return [+ $unitBottom [* $row $unitPitchY]]
}

proc trimdac::groupX {group} {
    variable groupColumn
    variable trackPitch
    return [+ $groupColumn [* $group $trackPitch]]
}

proc trimdac::drawUnits {unitCell vbtX} {
    variable unitMap
    variable unitTrack
    variable unitContact
    variable unitGate
    variable unitRingGap
    variable unitRingSide
    variable unitPitchX
    variable vddTop
    variable railHeight

    set rows [llength $unitMap]
    set columns [llength [lindex $unitMap 0]]
    set railY [- $vddTop [/ $railHeight 2.0]]
    set lastRow [expr {$rows - 1}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [unitY $row]
        set codes [lindex $unitMap [expr {$lastRow - $row}]]
        set rowTracks [dict create]
        set segments {}
        set bar {}
        for {set column 0} {$column < $columns} {incr column} {
            set x [unitX $column]
            set code [lindex $codes $column]
            place $unitCell $x $y
            via1 [+ $x $unitContact] $y

            if {$code eq "d"} {
                # dummy: gate, drain and source all on vdd
                rect m1 [+ $x 1.9] $y [+ $x 2.26] [+ $y $unitGate 0.115]
                rect m1 [- $x 2.26] $y [- $x 1.9] [+ $y $unitGate 0.115]
                if {[llength $bar]} {lappend segments $bar}
                set bar {}
                continue
            }

            set net group$code
            set drainX [- $x $unitContact]
            set trackY [+ $y [dict get $unitTrack $net]]
            via1 $drainX $y
            vertical $drainX $y $trackY
            via2 $drainX $trackY
            dict lappend rowTracks $net $drainX
            lappend bar $x
        }
        if {[llength $bar]} {lappend segments $bar}

        # vbt bar across the gate pads, one stub per segment
        if {[llength $segments]} {
            set trackY [+ $y [dict get $unitTrack vbt]]
            foreach segment $segments {
                set first [lindex $segment 0]
                set last [lindex $segment end]
                rect m1 [- $first 1.98] [+ $y $unitGate -0.115] [+ $last 1.98] [+ $y $unitGate 0.115]
                via1 $first [+ $y $unitGate]
                vertical $first [+ $y $unitGate] $trackY
                via2 $first $trackY
            }
            via2 $vbtX $trackY
            horizontal $trackY [lindex $segments 0 0] $vbtX
        }

        # group tracks out to the columns on the left
        dict for {net xs} $rowTracks {
            set group [string range $net 5 end]
            set trackY [+ $y [dict get $unitTrack $net]]
            set columnX [groupX $group]
            via2 $columnX $trackY
            horizontal $trackY $columnX [max {*}$xs]
        }
    }

    # source columns up to the vdd rail
    for {set column 0} {$column < $columns} {incr column} {
        set x [+ [unitX $column] $unitContact]
        vertical $x [unitY 0] $railY
        via1 $x $railY
    }

    # array ring
    set ringWidth [+ [* [- $columns 1] $unitPitchX] [* 2 $unitRingSide]]
    set ringHeight [+ [- [unitY $lastRow] [unitY 0]] [* 2 $unitRingGap]]
    set ringCell [ring ring_units n $ringWidth $ringHeight]
    place $ringCell [/ [+ [unitX 0] [unitX [- $columns 1]]] 2.0] [/ [+ [unitY 0] [unitY $lastRow]] 2.0]

    return [- [unitY 0] $unitRingGap]
}

# Whole block

proc trimdac::draw {} {
    variable cell
    variable width
    variable railHeight
    variable vddTop
    variable nmosRow
    variable pmosRow
    variable ringReach
    variable ringSide
    variable sliceSites
    variable channelTrack
    variable trackPitch
    variable signDrain
    variable unitMap
    variable unitTrack
    variable tracks

    set savedUnits [units]
    set savedSnap [snap]
    units internal
    snap internal

    # Draw in our own cell and hand the caller back its edit cell and box at the end.
    pushbox
    magic::pushstack $cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    set tracks [dict create]

    # devices
    set inverterN [device inv_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0}]
    set inverterP [device inv_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0}]
    foreach size {1 2 4} {
        set switchN($size) [device nsw$size sky130_fd_pr__nfet_01v8 [list w $size l 0.15 guard 0]]
        set switchP($size) [device psw$size sky130_fd_pr__pfet_01v8 [list w $size l 0.15 guard 0]]
    }
    set unitCell [device unit sky130_fd_pr__pfet_01v8 {w 0.5 l 4 guard 0}]

    # slices, sign first on the left next to the OTA
    set order {5 4 3 2 1 0}
    set switchSize {4 4 3 2 2 1 1 1 0 1}

    foreach bit $order {
        set slice [lsearch $order $bit]
        logic $slice 0 n $inverterN bit${bit}_b trim$bit vss
        logic $slice 1 n $inverterN bit$bit bit${bit}_b vss
        logic $slice 0 p $inverterP bit${bit}_b trim$bit vdd
        logic $slice 1 p $inverterP bit$bit bit${bit}_b vdd
        if {$bit == 5} continue
        set size [dict get $switchSize $bit]
        logic $slice 2 n $switchN($size) bus bit$bit group$bit
        logic $slice 2 p $switchP($size) bus bit${bit}_b group$bit
        logic $slice 3 p $switchP(1) vss bit$bit group$bit
    }

    foreach {side net} $signDrain {
        set gateN [expr {$side == 1 ? "bit5" : "bit5_b"}]
        set gateP [expr {$side == 1 ? "bit5_b" : "bit5"}]
        logic 0 [+ $side 1] n $switchN(4) $net $gateN bus
        logic 0 [+ $side 1] p $switchP(4) $net $gateP bus
    }

    # channel columns: trim pins, risers, group drops, dump returns
    set nmosRingTop [+ $nmosRow $ringReach]
    foreach bit $order {
        set slice [lsearch $order $bit]

        set x [slot $slice 0 0]
        vertical $x 0 [trackY upper 1]
        land lower trim$bit $slice $x
        land upper trim$bit $slice $x
        pin trim$bit m2 [- $x 0.14] 0 [+ $x 0.14] 0.5

        foreach {net position side} [list bit${bit}_b 0 1 bit$bit 1 0 bus 1 1] {
            set x [slot $slice $position $side]
            vertical $x [trackY lower [trackOf $net]] [trackY upper [trackOf $net]]
            land lower $net $slice $x
            land upper $net $slice $x
        }

        if {$bit == 5} {
            foreach {net position side} {n1 2 0 n2 3 0} {
                set x [slot $slice $position $side]
                vertical $x [trackY lower [trackOf $net]] [trackY upper [trackOf $net]]
                land lower $net $slice $x
                land upper $net $slice $x
            }
            continue
        }

        set x [slot $slice 2 0]
        set channelY [+ $channelTrack [* $bit $trackPitch]]
        vertical $x [trackY lower 4] $channelY
        land lower group$bit $slice $x
        land upper group$bit $slice $x
        via2 $x $channelY
        via2 [groupX $bit] $channelY
        horizontal $channelY [groupX $bit] $x

        set x [slot $slice 3 0]
        vertical $x $nmosRingTop [trackY upper 5]
        via1 $x $nmosRingTop
        land upper vss $slice $x
    }

    # channel tracks
    dict for {key xs} $tracks {
        lassign $key half index slice
        horizontal [trackY $half $index] [min {*}$xs] [max {*}$xs]
    }

    # n1 and n2 out to the left edge
    foreach {net half} {n1 lower n2 upper} {
        set y [trackY $half [trackOf $net]]
        set x 0.45
        via2 $x $y
        horizontal $y $x [site 0 3]
        pin $net m2 0 [- $y 0.14] $x [+ $y 0.14]
    }

    # row rings
    set lastSite [site [expr {[llength $order] - 1}] [- $sliceSites 1]]
    set ringWidth [+ [- $lastSite [site 0 0]] [* 2 $ringSide]]
    set ringX [/ [+ $lastSite [site 0 0]] 2.0]
    place [ring ring_nmos p $ringWidth [* 2 $ringReach]] $ringX $nmosRow
    place [ring ring_pmos n $ringWidth [* 2 $ringReach]] $ringX $pmosRow

    # unit array, vbt runs straight up the right side
    set vbtX [slot 5 3 1]
    set arrayBottom [drawUnits $unitCell $vbtX]
    set topRow [expr {[llength $unitMap] - 2}]
    vertical $vbtX 0 [+ [unitY $topRow] [dict get $unitTrack vbt]]
    pin vbt m2 [- $vbtX 0.14] 0 [+ $vbtX 0.14] 0.5

    # group columns down to the channel
    for {set group 0} {$group < 5} {incr group} {
        set topY [+ [unitY $topRow] [dict get $unitTrack group$group]]
        vertical [groupX $group] [+ $channelTrack [* $group $trackPitch]] $topY
    }

    # pmos ring to the array ring
    set pmosRingTop [+ $pmosRow $ringReach]
    foreach slice {0 2 4} {
        set x [+ [site $slice 2] 0.6]
        rect m1 $x [- $pmosRingTop 0.115] [+ $x 1.0] [+ $arrayBottom 0.115]
    }

    # rails
    pin vss m1 0 0 $width $railHeight
    pin vdd m1 0 [- $vddTop $railHeight] $width $vddTop

    select top cell
    set bbox {}
    foreach value [box values] {
        lappend bbox [grid [magic::i2u $value]]
    }
    magic::popstack
    popbox
    snap $savedSnap
    units {*}$savedUnits
    return $bbox
}

# Core: the OTA with the trim DAC on its right

namespace eval core {
    namespace path {::draw ::tcl::mathop ::tcl::mathfunc}

    # gap between the OTA's and the DAC's outlines, and the met3 columns of n1 and n2 inside it
    variable gap 5.0
    variable column {n1 1.5 n2 3.0}
    variable wire 0.4
    variable ports {vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0}
}

proc core::via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect metal2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect metal3 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
}

proc core::draw {} {
    variable gap
    variable column
    variable wire
    variable ports

    set otaBox [ota::draw]
    set dacBox [trimdac::draw]
    set dacX [+ [lindex $otaBox 2] $gap]

    load wurtrim_core -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    select area
    delete
    select clear
    box values 0um 0um 0um 0um
    getcell wurtrim_ota child 0 0 parent 0um 0um
    getcell wurtrim_trimdac child 0 0 parent [grid $dacX]um 0um

    set otaPins $ota::pins
    set dacPins [dict create]
    dict for {name pin} $trimdac::pins {
        lassign $pin layer x1 y1 x2 y2
        dict set dacPins $name [list $layer [+ $x1 $dacX] $y1 [+ $x2 $dacX] $y2]
    }

    # n1 and n2: met2 out of each block, a met3 column in the gap
    set otaRight [lindex $otaBox 2]
    foreach net {n1 n2} {
        lassign [dict get $otaPins $net] layer x1 otaLow x2 otaHigh
        lassign [dict get $dacPins $net] layer x1 dacLow x2 dacHigh
        set ya [/ [+ $otaLow $otaHigh] 2.0]
        set yb [/ [+ $dacLow $dacHigh] 2.0]
        set x [+ $otaRight [dict get $column $net]]

        # each met2 run as high as the pin that it meets, to leave no notch
        rect metal2 [- $otaRight 0.3] $otaLow [+ $x 0.2] $otaHigh
        rect metal2 [- $x 0.2] $dacLow [+ $dacX 0.3] $dacHigh
        via2 $x $ya
        via2 $x $yb
        rect metal3 [- $x [/ $wire 2]] [min $ya $yb] [+ $x [/ $wire 2]] [max $ya $yb]
    }

    # vss: the two bottom rails joined across the gap
    lassign [dict get $otaPins vss] layer x1 otaVssLow x2 otaVssHigh
    lassign [dict get $dacPins vss] layer x1 dacVssLow x2 dacVssHigh
    rect metal1 [- $otaRight 1.0] [max $otaVssLow $dacVssLow] [+ $dacX 1.0] [min $otaVssHigh $dacVssHigh]

    # vdd: the OTA's top rail carried over the DAC, with a strap down to the DAC's rail
    lassign [dict get $otaPins vdd] layer x1 otaVddLow x2 otaVddHigh
    lassign [dict get $dacPins vdd] layer x1 dacVddLow x2 dacVddHigh
    set right [+ $dacX [- [lindex $dacBox 2] [lindex $dacBox 0]]]
    rect metal1 [- $otaRight 1.0] $otaVddLow $right $otaVddHigh
    rect metal1 [- $dacX 1.5] $dacVddLow [+ $dacX 1.0] $otaVddHigh

    # ports of the core on the blocks' own pins
    set index 1
    foreach name $ports {
        if {[dict exists $otaPins $name]} {
            lassign [dict get $otaPins $name] layer x1 y1 x2 y2
        } else {
            lassign [dict get $dacPins $name] layer x1 y1 x2 y2
        }
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    select clear
    return [list 0.0 0.0 $right [max [lindex $otaBox 3] [lindex $dacBox 3]]]
}

# Batch run: draw the block and write its GDS, unless the top level sourced this file
draw::batch wurtrim_core core::draw
