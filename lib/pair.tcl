# Matched pair: two lvt devices with a common source on one diffusion strip.
# A unit is two gate fingers around one drain, sources outside, so every drain
# sits inside the strip and the strip ends and dummies are on S.

namespace eval cravet::pair {
    variable keys {device w l fingers pattern dummies ring}
}

proc cravet::pair::check {params} {
    variable keys
    cravet::require_keys $params $keys
    return [check_strip $params 64]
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
    if {$fingers % 2} {
        error "cravet: parameter fingers: $fingers is odd, a unit is two fingers around one drain"
    }
    if {$pattern eq "abba" && $fingers % 4} {
        error "cravet: parameter fingers: $fingers is not a multiple of 4, which common centroid (abba) needs"
    }
    return [dict create device $device w $w l $l fingers $fingers \
                pattern $pattern dummies $dummies ring $ring]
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
    append text ".subckt $cell DA DB GA GB S B\n"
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
    set ring [dict get $p ring]
    set outer [cravet::guardring::outer {*}[dict get $g inner] $ring]
    return [list [list [dict get $g ringtype] {*}$outer $ring]]
}

proc cravet::pair::draw {params} {
    set p [check $params]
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
}
