# Matched pair: two lvt devices with a common source on one diffusion strip.
# A unit is two gate fingers around one drain, sources outside, so every drain
# sits inside the strip and the strip ends and dummies are on S.
# rf 1 draws the RF form: every gate finger contacted at both ends and strapped in
# metal per device, every diffusion strap under met1 with mcons along its length.

namespace eval cravet::pair {
    variable keys {device w l fingers pattern dummies ring rf dnw}
    variable defaults {rf 0 dnw 0}
    # RF form: rows of poly cuts at each finger end, largest S and D bus, gate strap width
    variable rf_rows 4
    variable rf_bus_max 2.0
    variable rf_strap 0.8
    # three met2 buses with their via1 over the strip: (w - 0.21) / 3 >= via1
    variable rf_w_min 1.0
    # The end fingers of an abba strip are all A, and their heads face open field where every
    # other head faces another gate. That adds a fixed excess to GA, a smaller share of GA's
    # capacitance the wider the device (doc/reports/pair_rf.rst).
    variable rf_abba_width_min 56.0
}

proc cravet::pair::check {params} {
    variable keys
    variable defaults
    variable rf_w_min
    variable rf_abba_width_min
    set params [cravet::with_defaults $params $defaults]
    cravet::require_keys $params $keys
    set p [check_strip $params 64]
    set rf [cravet::check_count $params rf 0 1]
    set w [dict get $p w]
    if {$rf && $w < $rf_w_min - 1e-9} {
        error "cravet: parameter w: $w um is under the RF form's minimum of\
            [cravet::num $rf_w_min] um, because its S, DA and DB buses and their via1 lie over the strip"
    }
    if {$rf && $w > [rf_w_max] + 1e-9} {
        error "cravet: parameter w: $w um is over the RF form's maximum of [cravet::num [rf_w_max]] um,\
            because the middle of a wider finger lies more than [cravet::num $cravet::rule::latchup_reach] um\
            from the ring's taps past the gate heads (LU.2, LU.3)"
    }
    set width [expr {$w * [dict get $p fingers]}]
    if {$rf && [dict get $p pattern] eq "abba" && $width < $rf_abba_width_min - 1e-9} {
        error "cravet: parameters w, fingers: [cravet::num $width] um of device is under the\
            [cravet::num $rf_abba_width_min] um that the RF form needs in abba, where the A fingers\
            end the strip and their open heads would unbalance GA against GB by more than 1 %"
    }
    return [dict merge $p [dict create rf $rf]]
}

# Keys of a strip of lvt fingers, shared with the mirror
proc cravet::pair::check_strip {params fingers_max} {
    set device [cravet::check_choice $params device {nfet pfet}]
    set why [dict create high "because the middle of a wider finger lies more than\
        [cravet::num $cravet::rule::latchup_reach] um from the ring's taps (LU.2, LU.3); use more fingers"]
    set w [cravet::check_length $params w $cravet::rule::fet_w_min $cravet::rule::pair_w_max $why]
    set l [cravet::check_length $params l $cravet::rule::lvt_l_min 20]
    set fingers [cravet::check_count $params fingers 2 $fingers_max]
    set pattern [cravet::check_choice $params pattern {abab abba}]
    set dummies [cravet::check_count $params dummies 1 4]
    set ring [cravet::check_length $params ring $cravet::rule::tap_width 5]
    set dnw [cravet::check_dnw $params $device]
    if {$fingers % 2} {
        error "cravet: parameter fingers: $fingers is odd, a unit is two fingers around one drain"
    }
    if {$pattern eq "abba" && $fingers % 4} {
        error "cravet: parameter fingers: $fingers is not a multiple of 4, which common centroid (abba) needs"
    }
    return [dict create device $device w $w l $l fingers $fingers \
                pattern $pattern dummies $dummies ring $ring dnw $dnw]
}

# RF form above the strip, each as an offset from the strip's top edge: the poly cuts, the near
# and far gate buses, and the ring's inner edge past the far stubs. Below mirrors it.
proc cravet::pair::rf_heads {} {
    variable rf_rows
    set cut $cravet::rule::licon
    set m1_end $cravet::rule::m1_mcon_enc_end
    set ext $cravet::rule::via1_m_ext
    # cuts away from the diffusion by licon.9 and far enough for li.3 from the diffusion
    # straps' li, which runs li.5 past its contact
    set gap [expr {max($cravet::rule::pc_pdiff_space, $cravet::rule::li_licon_enc_end \
                       - $cravet::rule::licon_diff_enc_end + $cravet::rule::li_space \
                       + $cravet::rule::li_licon_enc_end)}]
    set rows_h [expr {$rf_rows * $cut + ($rf_rows - 1) * $cravet::rule::licon_space}]
    set pc2 [expr {$gap + $rows_h}]
    set near1 [expr {$gap - $m1_end + $ext}]
    set near2 [expr {$pc2 + $m1_end - $ext}]
    set far1 [expr {$near2 + $cravet::rule::m2_space}]
    set far2 [expr {$far1 + $near2 - $near1}]
    return [dict create gap $gap rows_h $rows_h pc1 $gap pc2 $pc2 near1 $near1 near2 $near2 \
                far1 $far1 far2 $far2 top [expr {$far2 + $ext + 0.3}]]
}

# Widest RF finger: its middle within the latch-up reach of the ring's nearest cut, with 0.5 um
# kept in hand; on the 0.5 um grid. The ring lies past the gate heads and buses, and its cuts
# inside its tap.
proc cravet::pair::rf_w_max {} {
    set top [dict get [rf_heads] top]
    set cut [cravet::guardring::cut_depth_max]
    return [expr {floor((2 * ($cravet::rule::latchup_reach - $top - $cut) - 0.5) * 2) / 2.0}]
}

# Magic types of the diffusion, the lvt gate and the diffusion contact
proc cravet::pair::layers {device} {
    return [dict get {nfet {ndiff nfetlvt ndc} pfet {pdiff pfetlvt pdc}} $device]
}

proc cravet::pair::model {device} {
    return [dict get {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt} $device]
}

# Netlist from the parameters alone, never from the drawing. The kit gives all m copies
# of an instance one mismatch draw, so mult, which scales that draw by 1/sqrt(mult),
# is set to the finger count to match the separate fingers of the layout. Each finger
# takes half of the diffusion region on either side, as Magic extracts it.
proc cravet::pair::netlist {cell params} {
    set p [check $params]
    set model [model [dict get $p device]]
    set fingers [dict get $p fingers]
    set w [dict get $p w]
    set region [dict get [plan $p] region]
    set area [cravet::num [expr {$region * $w / 2}] 6]
    set perimeter [cravet::num [expr {$region + $w}]]
    set size "W=[cravet::num $w] L=[cravet::num [dict get $p l]] m=$fingers mult=$fingers"
    append size " ad=$area as=$area pd=$perimeter ps=$perimeter"
    set text "* $cell: lvt $model pair, [dict get $p pattern], written by lib/pair.tcl\n"
    append text [cravet::dummy_line [expr {2 * [dict get $p dummies]}]]
    append text ".subckt $cell DA DB GA GB S [cravet::guardring::bulk_ports [dict get $p dnw]]\n"
    append text "XA DA GA S B $model $size\n"
    append text "XB DB GB S B $model $size\n"
    append text ".ends $cell\n"
    return $text
}

# device of each unit along the strip
proc cravet::pair::units {pattern count} {
    set order {}
    for {set unit 0} {$unit < $count} {incr unit} {
        if {$pattern eq "abab"} {
            lappend order [expr {$unit % 2 ? "B" : "A"}]
        } else {
            lappend order [expr {$unit % 4 in {1 2} ? "B" : "A"}]
        }
    }
    return $order
}

# Roles along the strip: net of every diffusion region and role of every finger
# (A, B, left or right dummy).
proc cravet::pair::roles {p} {
    set dummies [dict get $p dummies]
    set order [units [dict get $p pattern] [dict get $p fingers]]
    set active [expr {2 * [llength $order]}]
    set total [expr {$active + 2 * $dummies}]

    set fingers {}
    for {set i 0} {$i < $total} {incr i} {
        if {$i < $dummies} {
            lappend fingers left
        } elseif {$i >= $dummies + $active} {
            lappend fingers right
        } else {
            lappend fingers [lindex $order [expr {($i - $dummies) / 2}]]
        }
    }
    set regions {}
    for {set j 0} {$j <= $total} {incr j} {
        set k [expr {$j - $dummies}]
        if {$k <= 0 || $k >= $active || $k % 2 == 0} {
            lappend regions S
        } else {
            lappend regions D[lindex $order [expr {($k - 1) / 2}]]
        }
    }
    return [list $fingers $regions]
}

# Strip geometry shared with the mirror: diffusion regions and gates along x, a poly band
# above and below the strip, met1 buses as tall as a contacted band
proc cravet::pair::strip {w l gates regions} {
    set region [expr {$cravet::rule::licon + 2 * $cravet::rule::licon_gate}]
    set band [expr {$cravet::rule::licon + 2 * $cravet::rule::licon_poly_enc_end}]
    set top1 [expr {$w + $cravet::rule::poly_endcap + $cravet::rule::poly_space}]
    set bottom2 [expr {-$cravet::rule::poly_endcap - $cravet::rule::poly_space}]
    return [dict create region $region pitch [expr {$l + $region}] \
                length [expr {[llength $gates] * $l + [llength $regions] * $region}] \
                band $band top1 $top1 top2 [expr {$top1 + $band}] \
                bottom1 [expr {$bottom2 - $band}] bottom2 $bottom2 \
                bus [expr {$cravet::rule::mcon + 2 * $cravet::rule::m1_mcon_enc_end}]]
}

# Geometry shared by the drawing and the ring list
proc cravet::pair::plan {p} {
    if {[dict get $p rf]} {
        return [plan_rf $p]
    }
    lassign [roles $p] fingers regions
    set g [strip [dict get $p w] [dict get $p l] $fingers $regions]
    dict with g {}
    set source1 [expr {$top2 - ($band - $bus) / 2 + $cravet::rule::m1_space}]
    set source2 [expr {$source1 + $bus}]
    # a second S bus below mirrors the first, so DA and DB see the same neighbours
    set sourceb2 [expr {$bottom1 + ($band - $bus) / 2 - $cravet::rule::m1_space}]
    set sourceb1 [expr {$sourceb2 - $bus}]
    # gate pads are one band square, well clear of the strip (licon.14 asks 0.19)
    set pad $band
    set reach 0.37
    set margin 0.3
    set inner [list [expr {-$reach - $pad - $margin}] [expr {$sourceb1 - $margin}] \
                   [expr {$length + $reach + $pad + $margin}] [expr {$source2 + $margin}]]
    set ringtype [expr {[dict get $p device] eq "nfet" ? "ptap" : "ntap"}]
    return [dict merge $g [dict create fingers $fingers regions $regions \
                source1 $source1 source2 $source2 sourceb1 $sourceb1 sourceb2 $sourceb2 \
                pad $pad reach $reach inner $inner ringtype $ringtype]]
}

proc cravet::pair::rings {params} {
    set p [check $params]
    set g [plan $p]
    return [cravet::guardring::rows [dict get $g ringtype] [dict get $g inner] \
                [dict get $p ring] [dict get $p dnw]]
}

# Deep n-well around the ring, when asked, with its port after B
proc cravet::pair::draw_dnw {p outer index} {
    if {![dict get $p dnw]} {
        return
    }
    set ring [dict get $p ring]
    lassign [cravet::guardring::draw_dnw $outer $ring] x1 y1 x2 y2
    cravet::pin DNW metal1 $index $x1 $y1 $x2 [expr {$y1 + $ring}]
}

proc cravet::pair::draw {params} {
    set p [check $params]
    if {[dict get $p rf]} {
        return [draw_rf $p]
    }
    set g [plan $p]
    dict with g {}
    set w [dict get $p w]
    set l [dict get $p l]
    lassign [cravet::pair::layers [dict get $p device]] diff gate contact
    set enc_end $cravet::rule::licon_diff_enc_end
    set li_end [expr {$cravet::rule::li_licon_enc_end - $enc_end}]
    set gap $cravet::rule::licon_gate
    set half [expr {($band - $bus) / 2}]

    # strip
    cravet::rect $diff 0 0 $length $w

    # fingers, then the lvt gate over the strip
    set left_end 0; set right_start $length
    set i 0
    foreach role $fingers {
        set x1 [expr {$region + $i * $pitch}]
        set x2 [expr {$x1 + $l}]
        switch -- $role {
            A     {set y1 [expr {-$cravet::rule::poly_endcap}]; set y2 $top2}
            B     {set y1 $bottom1; set y2 [expr {$w + $cravet::rule::poly_endcap}]}
            left  {set y1 $bottom1; set y2 [expr {$w + $cravet::rule::poly_endcap}]; set left_end $x2}
            right {set y1 [expr {-$cravet::rule::poly_endcap}]; set y2 $top2
                   if {$x1 < $right_start} {set right_start $x1}}
        }
        cravet::rect poly $x1 $y1 $x2 $y2
        cravet::rect $gate $x1 0 $x2 $w
        incr i
    }

    # Gate buses and dummy bars, with a contact at each outer end. Each gate bus runs
    # up to the dummy bar of its band, so both have the same length in every pattern.
    set left1 [expr {-$reach - $pad}]
    set left2 [expr {-$reach}]
    set right1 [expr {$length + $reach}]
    set right2 [expr {$length + $reach + $pad}]
    set space $cravet::rule::poly_space
    cravet::rect poly $left1 $top1 [expr {$right_start - $space}] $top2
    cravet::rect poly [expr {$left_end + $space}] $bottom1 $right2 $bottom2
    cravet::rect poly $left1 $bottom1 $left_end $bottom2
    cravet::rect poly $right_start $top1 $right2 $top2
    set cut $cravet::rule::licon
    set inset [expr {($pad - $cut) / 2}]
    foreach {x y} [list $left1 $top1 $right1 $bottom1 $left1 $bottom1 $right1 $top1] {
        cravet::rect locali $x $y [expr {$x + $pad}] [expr {$y + $pad}]
        cravet::rect pc [expr {$x + $inset}] [expr {$y + $inset}] \
            [expr {$x + $inset + $cut}] [expr {$y + $inset + $cut}]
    }
    foreach {x y} [list $left1 $top1 $right1 $bottom1] {
        cravet::rect metal1 $x $y [expr {$x + $pad}] [expr {$y + $pad}]
        cravet::rect mcon [expr {$x + $inset}] [expr {$y + $inset}] \
            [expr {$x + $inset + $cut}] [expr {$y + $inset + $cut}]
    }

    # source and drain straps: li up or down to the met1 bus of their net
    set j 0
    set last [expr {[llength $regions] - 1}]
    foreach net $regions {
        set x1 [expr {$j * $pitch + $gap}]
        set x2 [expr {$x1 + $cut}]
        switch -- $net {
            S  {set y1 $sourceb1; set y2 $source2
                set via [expr {$source1 + $cravet::rule::m1_mcon_enc_end}]
                cravet::rect mcon $x1 [expr {$sourceb1 + $cravet::rule::m1_mcon_enc_end}] \
                    $x2 [expr {$sourceb1 + $cravet::rule::m1_mcon_enc_end + $cut}]}
            DA {set y1 [expr {-$li_end}]; set y2 [expr {$top2 - $half}]
                set via [expr {$top1 + $half + $cravet::rule::m1_mcon_enc_end}]}
            DB {set y1 [expr {$bottom1 + $half}]; set y2 [expr {$w + $li_end}]
                set via [expr {$bottom1 + $half + $cravet::rule::m1_mcon_enc_end}]}
        }
        cravet::rect locali $x1 $y1 $x2 $y2
        cravet::rect $contact $x1 $enc_end $x2 [expr {$w - $enc_end}]
        cravet::rect mcon $x1 $via $x2 [expr {$via + $cut}]
        dict lappend straps $net $x1
        incr j
    }

    # dummy gates tied to the outer source straps
    cravet::rect locali $left1 $bottom1 [expr {$gap + $cut}] $bottom2
    cravet::rect locali [expr {$last * $pitch + $gap}] $top1 $right2 $top2

    # met1 buses; DA and DB span every drain strap, so they are equal in every pattern
    set over $cravet::rule::m1_mcon_enc_end
    set drains [concat [dict get $straps DA] [dict get $straps DB]]
    foreach {net y1 y2 xs} [list S $source1 $source2 [dict get $straps S] \
                                SB $sourceb1 $sourceb2 [dict get $straps S] \
                                DA [expr {$top1 + $half}] [expr {$top2 - $half}] $drains \
                                DB [expr {$bottom1 + $half}] [expr {$bottom2 - $half}] $drains] {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $over}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $cut + $over}]
        cravet::rect metal1 $x1 $y1 $x2 $y2
        set bus_$net [list $x1 $y1 $x2 $y2]
    }

    # ring
    lassign $inner x1 y1 x2 y2
    set outer [cravet::guardring::draw_ring $ringtype $x1 $y1 $x2 $y2 [dict get $p ring]]

    # ports in netlist order
    cravet::pin DA metal1 1 {*}$bus_DA
    cravet::pin DB metal1 2 {*}$bus_DB
    cravet::pin GA metal1 3 $left1 $top1 $left2 $top2
    cravet::pin GB metal1 4 $right1 $bottom1 $right2 $bottom2
    cravet::pin S metal1 5 {*}$bus_S
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 6 $ox1 $oy1 $ox2 $y1
    draw_dnw $p $outer 7
}

# ---------------------------------------------------------------- RF form

proc cravet::pair::snap {um} {
    return [expr {floor($um / $cravet::rule::grid + 1e-6) * $cravet::rule::grid}]
}

# RF form geometry. Up from the strip: the poly cuts of every finger end under a li pad,
# mcons and a met1 pad, then the near gate bus (met2, via1 on the pads of its device),
# then the far gate bus (met2), reached by met1 stubs from the other device's pads.
# GA is near on top and far below, GB the other way round, so both see the same.
# Over the strip, S in the middle with DA above and DB below, all met2, via1 on the
# met1 that covers every diffusion strap. A met3 strap joins each device's buses above
# and below the strip and carries its gate port; it crosses the strip over that device's
# own drain nearest the middle.
# Dummies have no heads: each end's dummies join a poly bar off the strip, contacted past
# the strip's end and tied in li to the outer S strap.
proc cravet::pair::plan_rf {p} {
    variable rf_bus_max
    variable rf_strap
    lassign [roles $p] fingers regions
    set w [dict get $p w]
    set l [dict get $p l]
    set g [strip $w $l $fingers $regions]
    dict with g {}
    set cut $cravet::rule::licon
    set space $cravet::rule::licon_space

    set heads [rf_heads]
    set gap [dict get $heads gap]
    set rows_h [dict get $heads rows_h]
    set columns [expr {int(floor(($l - 2 * $cravet::rule::licon_poly_enc_end - $cravet::rule::grid \
                                  + $space) / ($cut + $space) + 1e-9))}]
    set cuts_w [expr {$columns * $cut + ($columns - 1) * $space}]
    set cut_x [snap [expr {($l - $cuts_w) / 2}]]
    set pad_x [expr {max($cravet::rule::m1_mcon_enc, ($cravet::rule::via1 - $cuts_w) / 2)}]
    foreach key {pc1 pc2 near1 near2 far1 far2} {
        set $key [expr {$w + [dict get $heads $key]}]
    }

    # S and D buses over the strip, on 0.01 um so that half of one stays on the grid
    set bus [expr {min($rf_bus_max, floor(($w - 0.21) / 3 / 0.01 + 1e-6) * 0.01)}]
    set centre [snap [expr {$w / 2}]]
    set s1 [expr {$centre - $bus / 2}]
    set s2 [expr {$centre + $bus / 2}]
    set da1 [expr {$s2 + $cravet::rule::m2_space}]
    set db2 [expr {$s1 - $cravet::rule::m2_space}]

    # dummy bar: off the strip by poly.4, one cut high; its cut beyond the strip's end
    set bar1 [expr {$w + $cravet::rule::poly_diff_space}]
    set bar2 [expr {$bar1 + $cut + 2 * $cravet::rule::licon_poly_enc}]
    set bar_cut2 [expr {-$cravet::rule::pc_pdiff_space}]
    set bar_cut1 [expr {$bar_cut2 - $cut}]
    set bar_out1 [expr {$bar_cut1 - $cravet::rule::licon_poly_enc_end}]
    set bar_li 0.15
    set stub_max 2.9

    # each device's met3 strap over the drain of its own nearest the middle (the left one of
    # two for A, the right one for B), so that DA and DB each lie under one strap
    set mid [expr {$length / 2}]
    foreach {net side} {DA -1 DB 1} {
        set best ""
        set j 0
        foreach r $regions {
            if {$r eq $net} {
                set x [expr {$j * $pitch + $region / 2}]
                set d [expr {abs($x - $mid) + ($x - $mid) * $side * 1e-6}]
                if {$best eq "" || $d < $best} {set best $d; set at_$net $x}
            }
            incr j
        }
    }
    set margin 0.3
    set x1 [expr {$bar_out1 - $margin}]
    set x2 [expr {$length - $bar_out1 + $margin}]
    set top [expr {$w + [dict get $heads top]}]
    set inner [list $x1 [expr {$w - $top}] $x2 $top]
    set ringtype [expr {[dict get $p device] eq "nfet" ? "ptap" : "ntap"}]
    return [dict merge $g [dict create fingers $fingers regions $regions \
        gap $gap rows_h $rows_h cuts_w $cuts_w cut_x $cut_x pad_x $pad_x \
        pc1 $pc1 pc2 $pc2 near1 $near1 near2 $near2 far1 $far1 far2 $far2 \
        bar1 $bar1 bar2 $bar2 bar_cut1 $bar_cut1 bar_cut2 $bar_cut2 bar_out1 $bar_out1 \
        bar_li $bar_li stub_max $stub_max \
        bus $bus s1 $s1 s2 $s2 da1 $da1 da2 [expr {$da1 + $bus}] \
        db1 [expr {$db2 - $bus}] db2 $db2 \
        ga1 [snap [expr {$at_DA - $rf_strap / 2}]] ga2 [expr {[snap [expr {$at_DA - $rf_strap / 2}]] + $rf_strap}] \
        gb1 [snap [expr {$at_DB - $rf_strap / 2}]] gb2 [expr {[snap [expr {$at_DB - $rf_strap / 2}]] + $rf_strap}] \
        inner $inner ringtype $ringtype]]
}

# y of a top-side span mirrored below the strip
proc cravet::pair::below {w y1 y2} {
    return [list [expr {$w - $y2}] [expr {$w - $y1}]]
}

proc cravet::pair::draw_rf {p} {
    set g [plan_rf $p]
    dict with g {}
    set w [dict get $p w]
    set l [dict get $p l]
    lassign [layers [dict get $p device]] diff gate contact
    set cut $cravet::rule::licon
    set enc_end $cravet::rule::licon_diff_enc_end
    set li_end [expr {$cravet::rule::li_licon_enc_end - $enc_end}]
    set li_pad $cravet::rule::li_licon_enc_end
    set m1_end $cravet::rule::m1_mcon_enc_end
    set ext $cravet::rule::via1_m_ext
    set poly_enc $cravet::rule::licon_poly_enc
    set flare [snap [expr {($pitch - $l - $cravet::rule::poly_space) / 2}]]

    # strip
    cravet::rect $diff 0 0 $length $w

    # active fingers: poly from the lower cuts to the upper ones, a cut area at each end under
    # a li pad, mcons, a met1 pad and a via1 to their bus
    set i 0
    foreach role $fingers {
        set x1 [expr {$region + $i * $pitch}]
        set x2 [expr {$x1 + $l}]
        set cx1 [expr {$x1 + $cut_x}]
        set cx2 [expr {$cx1 + $cuts_w}]
        lassign [below $w $pc1 $pc2] qc1 qc2
        # dummies have no heads: over the strip into their bar, left ones up, right ones down
        if {$role eq "left"} {
            cravet::rect poly $x1 [expr {-$cravet::rule::poly_endcap}] $x2 $bar2
            cravet::rect $gate $x1 0 $x2 $w
            incr i
            continue
        }
        if {$role eq "right"} {
            cravet::rect poly $x1 [expr {$w - $bar2}] $x2 [expr {$w + $cravet::rule::poly_endcap}]
            cravet::rect $gate $x1 0 $x2 $w
            incr i
            continue
        }
        cravet::rect poly $x1 [expr {$qc1 - $poly_enc}] $x2 [expr {$pc2 + $poly_enc}]
        # necks widened to poly.2 from the next finger, clear of the strip by poly.4
        set nx1 [expr {$x1 - $flare}]
        set nx2 [expr {$x2 + $flare}]
        cravet::rect poly $nx1 [expr {$w + $cravet::rule::poly_diff_space}] $nx2 [expr {$pc2 + $poly_enc}]
        cravet::rect poly $nx1 [expr {$qc1 - $poly_enc}] $nx2 [expr {-$cravet::rule::poly_diff_space}]
        cravet::rect $gate $x1 0 $x2 $w
        foreach {y1 y2} [list $pc1 $pc2 $qc1 $qc2] {
            cravet::rect locali $cx1 [expr {$y1 - $li_pad}] $cx2 [expr {$y2 + $li_pad}]
            cravet::rect pc $cx1 $y1 $cx2 $y2
        }
        set mx1 [expr {$cx1 - $pad_x}]
        set mx2 [expr {$cx2 + $pad_x}]
        # top: A to the near bus, B up to the far bus; below the other way round
        set near [expr {$role eq "A" ? "top" : "bottom"}]
        foreach side {top bottom} {
            set y1 [expr {$pc1 - $m1_end}]
            set y2 [expr {$pc2 + $m1_end}]
            set sx1 $mx1; set sx2 $mx2
            if {$side eq $near} {
                set v1 $near1; set v2 $near2
                set st2 $y2
            } else {
                set v1 $far1; set v2 $far2
                set st2 [expr {$far2 + $ext}]
                # the stub stays under 3 um wide, clear of met1.3b
                if {$mx2 - $mx1 > $stub_max} {
                    set sx1 [snap [expr {($mx1 + $mx2 - $stub_max) / 2}]]
                    set sx2 [expr {$sx1 + $stub_max}]
                }
            }
            set st1 $y1
            if {$side eq "bottom"} {
                lassign [below $w $y1 $y2] y1 y2
                lassign [below $w $st1 $st2] st1 st2
                lassign [below $w $v1 $v2] v1 v2
                lassign [below $w $pc1 $pc2] c1 c2
            } else {
                set c1 $pc1; set c2 $pc2
            }
            cravet::rect mcon $cx1 $c1 $cx2 $c2
            cravet::rect metal1 $mx1 $y1 $mx2 $y2
            cravet::rect metal1 $sx1 $st1 $sx2 $st2
            cravet::rect via1 $sx1 $v1 $sx2 $v2
        }
        incr i
    }

    # dummy bars: a poly bar along the dummies just off the strip, contacted beyond the strip's
    # end and joined in li to the outer S strap; left dummies above, right ones below
    set first_active [lsearch -not -exact $fingers left]
    set right_first [lsearch -exact $fingers right]
    set last [expr {[llength $regions] - 1}]
    set strap_x $cravet::rule::licon_gate
    set lx2 [expr {$region + ($first_active - 1) * $pitch + $l}]
    set rx1 [expr {$region + $right_first * $pitch}]
    foreach side {left right} {
        if {$side eq "left"} {
            set bx1 $bar_out1; set bx2 $lx2
            set cx1 $bar_cut1; set cx2 $bar_cut2
            set y1 $bar1; set y2 $bar2
            set c1 [expr {$bar1 + $poly_enc}]; set c2 [expr {$c1 + $cut}]
            # li from the cut down over the top of strap 0
            set lx1 $cx1; set lx2s [expr {$strap_x + $cut}]
            set ly1 [expr {$w - $bar_li}]; set ly2 [expr {$c2 + $li_pad}]
        } else {
            set bx1 $rx1; set bx2 [expr {$length - $bar_out1}]
            set cx1 [expr {$length - $bar_cut2}]; set cx2 [expr {$length - $bar_cut1}]
            lassign [below $w $bar1 $bar2] y1 y2
            set c2 [expr {$y2 - $poly_enc}]; set c1 [expr {$c2 - $cut}]
            # li from the cut up over the bottom of the last strap
            set lx1 [expr {$last * $pitch + $strap_x}]; set lx2s $cx2
            set ly1 [expr {$c1 - $li_pad}]; set ly2 $bar_li
        }
        cravet::rect poly $bx1 $y1 $bx2 $y2
        cravet::rect pc $cx1 $c1 $cx2 $c2
        cravet::rect locali $lx1 $ly1 $lx2s $ly2
    }

    # diffusion straps: contact, li, mcons along the whole strap, met1 over it, via1 to
    # the bus of its net
    set j 0
    foreach net $regions {
        set x1 [expr {$j * $pitch + $strap_x}]
        set x2 [expr {$x1 + $cut}]
        set centre [expr {$j * $pitch + $region / 2}]
        set mx1 [expr {$centre - $cravet::rule::via1 / 2}]
        set mx2 [expr {$centre + $cravet::rule::via1 / 2}]
        cravet::rect $contact $x1 $enc_end $x2 [expr {$w - $enc_end}]
        cravet::rect locali $x1 [expr {-$li_end}] $x2 [expr {$w + $li_end}]
        cravet::rect mcon $x1 [expr {-$li_end + 0.01}] $x2 [expr {$w + $li_end - 0.01}]
        cravet::rect metal1 $mx1 [expr {-$li_end + 0.01 - $m1_end}] $mx2 [expr {$w + $li_end - 0.01 + $m1_end}]
        switch -- $net {
            S  {set v1 $s1; set v2 $s2}
            DA {set v1 $da1; set v2 $da2}
            DB {set v1 $db1; set v2 $db2}
        }
        cravet::rect via1 $mx1 $v1 $mx2 $v2
        incr j
    }

    # met2 buses along the whole strip
    set bx1 -0.05
    set bx2 [expr {$length + 0.05}]
    lassign [below $w $near1 $near2] nb1 nb2
    lassign [below $w $far1 $far2] fb1 fb2
    foreach {net y1 y2} [list S $s1 $s2 DA $da1 $da2 DB $db1 $db2 \
                             GAn $near1 $near2 GBf $far1 $far2 GBn $nb1 $nb2 GAf $fb1 $fb2] {
        cravet::rect metal2 $bx1 $y1 $bx2 $y2
        set bus_$net [list $bx1 $y1 $bx2 $y2]
    }

    # met3 straps at the middle, each on its device's near and far bus
    set enc $cravet::rule::via2_m3_enc
    foreach {net x1 x2 y1 y2 ya1 ya2} [list \
            GA $ga1 $ga2 $near1 $near2 $fb1 $fb2 \
            GB $gb1 $gb2 $nb1 $nb2 $far1 $far2] {
        set lo [expr {min($y1, $ya1)}]
        set hi [expr {max($y2, $ya2)}]
        cravet::rect metal3 $x1 [expr {$lo - $enc}] $x2 [expr {$hi + $enc}]
        foreach {v1 v2} [list $y1 $y2 $ya1 $ya2] {
            cravet::rect via2 [expr {$x1 + $enc}] $v1 [expr {$x2 - $enc}] $v2
        }
        set strap_$net [list $x1 [expr {$lo - $enc}] $x2 [expr {$hi + $enc}]]
    }

    # ring
    lassign $inner x1 y1 x2 y2
    set outer [cravet::guardring::draw_ring $ringtype $x1 $y1 $x2 $y2 [dict get $p ring]]

    # ports in netlist order
    cravet::pin DA metal2 1 {*}$bus_DA
    cravet::pin DB metal2 2 {*}$bus_DB
    cravet::pin GA metal3 3 {*}$strap_GA
    cravet::pin GB metal3 4 {*}$strap_GB
    cravet::pin S metal2 5 {*}$bus_S
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 6 $ox1 $oy1 $ox2 $y1
    draw_dnw $p $outer 7
}
