# Guard ring: p-tap or n-tap, closed in tap, li and met1, around an empty inner box.
# The n-tap ring's n-well covers the inner box, ready for PMOS devices. With dnw 1 the
# p-tap ring ties an isolated p-well inside an n-tap ring over a deep n-well's edge.

namespace eval cravet::guardring {
    variable keys {type width height ring dnw}
    variable defaults {dnw 0}
}

proc cravet::guardring::check {params} {
    variable keys
    variable defaults
    set params [cravet::with_defaults $params $defaults]
    cravet::require_keys $params $keys
    set type [cravet::check_choice $params type {ptap ntap}]
    set dnw [cravet::check_dnw $params $type]
    set why [dict create low "a ring whose opening cannot hold the library's smallest device\
        (lvt, W $cravet::rule::fet_w_min um, L $cravet::rule::lvt_l_min um, see lib/ringtest.tcl)"]
    set width [cravet::check_length $params width $cravet::rule::ring_open_width_min \
                   $cravet::rule::ring_open_max $why]
    set height [cravet::check_length $params height $cravet::rule::ring_open_height_min \
                    $cravet::rule::ring_open_max $why]
    set ring [cravet::check_length $params ring $cravet::rule::tap_width 5]
    return [dict create type $type width $width height $height ring $ring dnw $dnw]
}

# ports of a cell's bulk: the ring, and the deep n-well's ring where there is one
proc cravet::guardring::bulk_ports {dnw} {
    return [expr {$dnw ? "B DNW" : "B"}]
}

proc cravet::guardring::netlist {cell params} {
    set p [check $params]
    set dnw [dict get $p dnw]
    set text "* $cell: [dict get $p type] guard ring[expr {$dnw ? " in deep n-well" : ""}],\
        written by lib/guardring.tcl\n"
    append text ".subckt $cell [bulk_ports $dnw]\n"
    append text ".ends $cell\n"
    return $text
}

proc cravet::guardring::rings {params} {
    set p [check $params]
    return [rows [dict get $p type] [list 0 0 [dict get $p width] [dict get $p height]] \
                [dict get $p ring] [dict get $p dnw]]
}

# Ring list of a cell: the ring around the inner box and, with dnw, the n-tap ring around it
proc cravet::guardring::rows {type inner ring dnw} {
    set outer [outer {*}$inner $ring]
    set rows [list [list $type {*}$outer $ring]]
    if {$dnw} {
        set rows [linsert $rows 0 [list ntap {*}[dict get [dnw_plan $outer $ring] ntap] $ring]]
    }
    return $rows
}

# Deep n-well around a p-tap ring's outer box, outwards: the n-well's hole (difftap.11 from
# the p-tap), the deep n-well at least 1.03 um past the hole (nwell.6), the n-well ring 0.4 um
# past the deep n-well (nwell.5a), and the n-tap ring inside the n-well ring by nwell_enc_ntap.
proc cravet::guardring::dnw_plan {box ring} {
    set enc $cravet::rule::nwell_enc_ntap
    set hole [outer {*}$box $cravet::rule::ptap_nwell_space]
    set band [expr {max($cravet::rule::nwell_dnwell_in + $cravet::rule::nwell_dnwell_out, \
                        $ring + 2 * $enc)}]
    set nwell [outer {*}$hole $band]
    return [dict create hole $hole nwell $nwell \
                dnwell [outer {*}$nwell [expr {-$cravet::rule::nwell_dnwell_out}]] \
                ntap [outer {*}$nwell [expr {-$enc}]]]
}

# Draws the deep n-well, its n-well ring and n-tap ring around a p-tap ring's outer box;
# returns the n-tap ring's outer box
proc cravet::guardring::draw_dnw {box ring} {
    set g [dnw_plan $box $ring]
    cravet::rect dnwell {*}[dict get $g dnwell]
    lassign [dict get $g hole] hx1 hy1 hx2 hy2
    lassign [dict get $g nwell] nx1 ny1 nx2 ny2
    foreach side [list [list $nx1 $ny1 $nx2 $hy1] [list $nx1 $hy2 $nx2 $ny2] \
                      [list $nx1 $hy1 $hx1 $hy2] [list $hx2 $hy1 $nx2 $hy2]] {
        cravet::rect nwell {*}$side
    }
    set outer [dict get $g ntap]
    lassign [outer {*}$outer [expr {-$ring}]] x1 y1 x2 y2
    draw_ring ntap $x1 $y1 $x2 $y2 $ring 0
    return $outer
}

# Deepest that a ring's nearest cut centre lies inside its tap, over every ring width, for
# the latch-up reach, which runs from a cut's centre: past licon.7 (the contact strips' inset in
# draw_ring), up to half a cut pitch of slack as Magic centres the cuts in each strip, and half
# a cut (0.33 um in a 1 um ring, 0.37 um in a 0.745 um ring, read back from the GDS)
proc cravet::guardring::cut_depth_max {} {
    return [expr {$cravet::rule::licon_tap_enc_end \
                  + ($cravet::rule::licon + $cravet::rule::licon_space) / 2.0 + $cravet::rule::licon / 2.0}]
}

# outer box of a ring of the given width around an inner box
proc cravet::guardring::outer {x1 y1 x2 y2 width} {
    return [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                [expr {$x2 + $width}] [expr {$y2 + $width}]]
}

proc cravet::guardring::draw {params} {
    set p [check $params]
    set ring [dict get $p ring]
    set outer [draw_ring [dict get $p type] 0 0 [dict get $p width] [dict get $p height] $ring]
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 1 $ox1 $oy1 $ox2 0
    if {[dict get $p dnw]} {
        lassign [draw_dnw $outer $ring] dx1 dy1 dx2 dy2
        cravet::pin DNW metal1 2 $dx1 $dy1 $dx2 [expr {$dy1 + $ring}]
    }
}

# Closed guard ring around the inner box, in tap, li and met1.
# Contacts and mcons are stacked in strips; the side strips stop short of the
# corners so the cut arrays of two strips never come within licon.2.
# An n-tap ring fills its inner box with n-well unless fill is 0.
proc cravet::guardring::draw_ring {type x1 y1 x2 y2 width {fill 1}} {
    switch -- $type {
        ptap {set tap psd; set contact psc}
        ntap {set tap nsd; set contact nsc}
    }
    set outer [outer $x1 $y1 $x2 $y2 $width]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    if {$type eq "ntap" && $fill} {
        set grow $cravet::rule::nwell_enc_ntap
        cravet::rect nwell [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] \
            [expr {$ox2 + $grow}] [expr {$oy2 + $grow}]
    }
    foreach layer [list $tap locali metal1] {
        foreach side $sides {
            cravet::rect $layer {*}$side
        }
    }

    # contact strips, licon.7 enclosure on the tap
    set inset $cravet::rule::licon_tap_enc_end
    set clear [expr {$inset + $cravet::rule::licon_space}]
    set strips [list \
        [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]]]
    if {$y2 - $y1 >= 2 * $clear + $cravet::rule::licon} {
        lappend strips \
            [list [expr {$ox1 + $inset}] [expr {$y1 + $clear}] [expr {$x1 - $inset}] [expr {$y2 - $clear}]] \
            [list [expr {$x2 + $inset}] [expr {$y1 + $clear}] [expr {$ox2 - $inset}] [expr {$y2 - $clear}]]
    }
    foreach strip $strips {
        cravet::rect $contact {*}$strip
        cravet::rect mcon {*}$strip
    }
    return $outer
}
