# Ring test cell: a bare guard ring as its own subcell, holding one minimal lvt device
# of its own kind, so LVS judges the ring as that device's bulk.

namespace eval cravet::ringtest {
    variable keys {type width height ring dnw}
}

proc cravet::ringtest::check {params} {
    return [cravet::guardring::check $params]
}

proc cravet::ringtest::subcells {cell} {
    return [list ${cell}_ring]
}

proc cravet::ringtest::device {type} {
    return [dict get {ptap nfet ntap pfet} $type]
}

# netlist from the parameters alone, never from the drawing
proc cravet::ringtest::netlist {cell params} {
    set p [check $params]
    set model [cravet::pair::model [device [dict get $p type]]]
    set size "W=[cravet::num $cravet::rule::fet_w_min] L=[cravet::num $cravet::rule::lvt_l_min] m=1"
    set well [expr {[dict get $p dnw] ? " in deep n-well" : ""}]
    set text "* $cell: [dict get $p type] guard ring$well around one lvt $model, written by lib/ringtest.tcl\n"
    append text [cravet::dummy_line 0]
    append text ".subckt $cell D G S [cravet::guardring::bulk_ports [dict get $p dnw]]\n"
    append text "X0 D G S B $model $size\n"
    append text ".ends $cell\n"
    return $text
}

proc cravet::ringtest::rings {params} {
    return [cravet::guardring::rings $params]
}

# Device geometry, with the diffusion one diff/tap.3 spacing up and right of the ring's
# lower-left inner corner. A centred device would sit too far from the tap in a large
# opening (LU.2, LU.3 ask 15 um at most).
proc cravet::ringtest::plan {} {
    set clear $cravet::rule::diff_space
    set w $cravet::rule::fet_w_min
    set l $cravet::rule::lvt_l_min
    set region $cravet::rule::contact_region
    set cut $cravet::rule::licon
    set grid2 [expr {2 * $cravet::rule::grid}]

    set gate1 [expr {$clear + $region}]
    set gate2 [expr {$gate1 + $l}]
    set gate_cut [expr {$clear + $w + $cravet::rule::pc_pdiff_space}]

    # met1 pads big enough for met1.6; the gate pad is even in 10 nm so it centres on the grid
    set contact_tall [expr {$cut + 2 * $cravet::rule::m1_mcon_enc_end}]
    set contact_wide [expr {ceil($cravet::rule::m1_area / $contact_tall / $cravet::rule::grid - 1e-6) \
                                * $cravet::rule::grid}]
    set gate_tall [expr {$cut + 2 * $cravet::rule::m1_mcon_enc}]
    set gate_wide [expr {ceil($cravet::rule::m1_area / $gate_tall / $grid2 - 1e-6) * $grid2}]

    return [dict create cut $cut gate1 $gate1 gate2 $gate2 gate_cut $gate_cut \
                diff [list $clear $clear [expr {$gate2 + $region}] [expr {$clear + $w}]] \
                middle [expr {$clear + $w / 2}] \
                source [expr {$gate1 - $cravet::rule::licon_gate - $cut}] \
                drain [expr {$gate2 + $cravet::rule::licon_gate}] \
                contact_tall $contact_tall contact_wide $contact_wide gate_wide $gate_wide]
}

proc cravet::ringtest::draw {params} {
    set p [check $params]
    set top [magic::cellname list self]
    set ring [lindex [subcells $top] 0]
    set type [dict get $p type]

    # ring subcell, saved beside the top cell
    magic::load $ring -silent
    cravet::guardring::draw $p
    magic::save $ring
    magic::load $top -silent
    magic::box values 0 0 0 0
    magic::getcell $ring child 0 0 parent 0 0

    set g [plan]
    dict with g {}
    if {$type eq "ptap"} {
        set diffusion ndiff; set fet nfetlvt; set contact ndc
    } else {
        set diffusion pdiff; set fet pfetlvt; set contact pdc
    }
    set enc_end $cravet::rule::licon_diff_enc_end
    set enc $cravet::rule::m1_mcon_enc
    lassign $diff - y1 - y2

    # diffusion and gate
    cravet::rect $diffusion {*}$diff
    cravet::rect poly $gate1 [expr {$y1 - $cravet::rule::poly_endcap}] \
        $gate2 [expr {$gate_cut + $cut + $cravet::rule::licon_poly_enc}]
    cravet::rect $fet $gate1 $y1 $gate2 $y2

    # gate contact on the gate's own poly, li and met1 wide to the sides only
    set centre [expr {($gate1 + $gate2) / 2}]
    set cut_box [list [expr {$centre - $cut / 2}] $gate_cut [expr {$centre + $cut / 2}] \
                     [expr {$gate_cut + $cut}]]
    cravet::rect pc {*}$cut_box
    cravet::rect mcon {*}$cut_box
    set left [expr {$centre - $gate_wide / 2}]
    set right [expr {$centre + $gate_wide / 2}]
    cravet::rect locali $left $gate_cut $right [expr {$gate_cut + $cut}]
    set pad_G [list $left [expr {$gate_cut - $enc}] $right [expr {$gate_cut + $cut + $enc}]]
    cravet::rect metal1 {*}$pad_G

    # Source and drain contacts, li grown sideways (li.5) and met1 grown towards the gate,
    # so that neither comes nearer the ring than the diffusion does.
    set low [expr {$y1 + $enc_end}]
    set high [expr {$y2 - $enc_end}]
    set li_side $cravet::rule::li_licon_enc_end
    foreach {net left inward} [list S $source 1 D $drain -1] {
        set right [expr {$left + $cut}]
        cravet::rect $contact $left $low $right $high
        cravet::rect locali [expr {$left - $li_side}] $low [expr {$right + $li_side}] $high
        cravet::rect mcon $left [expr {$middle - $cut / 2}] $right [expr {$middle + $cut / 2}]
        if {$inward > 0} {
            set outer [expr {$left - $enc}]
            set pad [list $outer [expr {$middle - $contact_tall / 2}] \
                         [expr {$outer + $contact_wide}] [expr {$middle + $contact_tall / 2}]]
        } else {
            set outer [expr {$right + $enc}]
            set pad [list [expr {$outer - $contact_wide}] [expr {$middle - $contact_tall / 2}] \
                         $outer [expr {$middle + $contact_tall / 2}]]
        }
        cravet::rect metal1 {*}$pad
        set pad_$net $pad
    }

    # bulk label on a met1 patch over the ring's lower-left corner
    set width [dict get $p ring]
    set bulk [list [expr {-$width}] [expr {-$width}] 0 0]
    cravet::rect metal1 {*}$bulk

    # ports in netlist order
    cravet::pin D metal1 1 {*}$pad_D
    cravet::pin G metal1 2 {*}$pad_G
    cravet::pin S metal1 3 {*}$pad_S
    cravet::pin B metal1 4 {*}$bulk

    # deep n-well label on a met1 patch over the n-tap ring's lower-left corner
    if {[dict get $p dnw]} {
        lassign [lindex [rings $p] 0] - x1 y1
        set patch [list $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]]
        cravet::rect metal1 {*}$patch
        cravet::pin DNW metal1 5 {*}$patch
    }
}
