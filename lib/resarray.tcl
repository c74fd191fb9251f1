# Resistor array: res_xhigh_po units side by side, in series or brought out one by one,
# with a dummy unit at each end and a p-tap ring around them.

namespace eval cravet::resarray {
    variable keys {w l units connect ring}

    # kit model at tt (models_resistors.spice, parameters_res_nom.spice, parameters_fet_tt.spice)
    variable sheet 2000.0
    variable head_ohm_um 188.2
    variable head_width 1.41
    variable length_cut 0.0592
    variable width_cut 0.056
    variable polycd 0.0
    variable crowding 0.0672
    variable crowding_width 0.69
    variable body_tc [list [expr {-1.47e-3 - 5e-7 * 2000.0}] 2.7e-6]
    variable head_tc {-4.3e-4 -1.3e-5}
    variable tnom 25.0
    variable temperature 27.0

    # Unit resistance, l the extracted length in um, T in C; the first term is the two heads.
    variable formula [join {
        "R = 2 * 188.2 / (we + 1.41) * (1 - 4.3e-4 dT - 1.3e-5 dT^2)"
        "  + 2000 * (l - 0.0592) / we * (1 - 2.47e-3 dT + 2.7e-6 dT^2),"
        "we = w - 0.056 + 2 sw_polycd - 0.0672 * max(0.69 - w, 0), sw_polycd = 0, dT = T - 25"} "\n* "]
}

proc cravet::resarray::check {params} {
    variable keys
    cravet::require_keys $params $keys
    set w [width [dict get $params w]]
    set l [cravet::check_length $params l $cravet::rule::res_l_min $cravet::rule::res_l_max]
    set units [cravet::check_count $params units 1 $cravet::rule::res_units_max]
    set connect [cravet::check_choice $params connect {series separate}]
    set ring [cravet::check_length $params ring $cravet::rule::tap_width 5]
    return [dict create w $w l $l units $units connect $connect ring $ring]
}

# one of the kit's widths, in any spelling of the number
proc cravet::resarray::width {value} {
    if {[string is double -strict $value]} {
        foreach width $cravet::rule::res_widths {
            if {abs($value - $width) < 1e-9} {return $width}
        }
    }
    error "cravet: parameter w: '$value' is not one of the kit's widths\
        [join $cravet::rule::res_widths {, }] um"
}

proc cravet::resarray::model {w} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
}

# length as Magic extracts it
proc cravet::resarray::length {l} {
    return [expr {$l + $cravet::rule::res_l_extra}]
}

# nominal unit resistance at tt and 27 C, by the formula above
proc cravet::resarray::ohms {w l} {
    variable sheet
    variable head_ohm_um
    variable head_width
    variable length_cut
    variable width_cut
    variable polycd
    variable crowding
    variable crowding_width
    variable body_tc
    variable head_tc
    variable tnom
    variable temperature
    set effective [expr {$w - $width_cut + 2 * $polycd - $crowding * max($crowding_width - $w, 0)}]
    set heads [expr {2 * $head_ohm_um / ($effective + $head_width)}]
    set body [expr {$sheet * ([length $l] - $length_cut) / $effective}]
    set delta [expr {$temperature - $tnom}]
    lassign $head_tc tc1 tc2
    set heads [expr {$heads * (1 + $tc1 * $delta + $tc2 * $delta ** 2)}]
    lassign $body_tc tc1 tc2
    set body [expr {$body * (1 + $tc1 * $delta + $tc2 * $delta ** 2)}]
    return [expr {$heads + $body}]
}

# port names in netlist order
proc cravet::resarray::ports {p} {
    if {[dict get $p connect] eq "series"} {
        return {A Z B}
    }
    set names {}
    for {set unit 1} {$unit <= [dict get $p units]} {incr unit} {
        lappend names A$unit Z$unit
    }
    return [concat $names B]
}

# Nets at the two ends of every active unit, bottom head first. Series units snake:
# unit 1 runs up from A, unit 2 down, and so on.
proc cravet::resarray::ends {p} {
    set units [dict get $p units]
    set nets {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        if {[dict get $p connect] eq "separate"} {
            lappend nets [list A$unit Z$unit]
            continue
        }
        set before [expr {$unit == 1 ? "A" : "n[expr {$unit - 1}]"}]
        set after [expr {$unit == $units ? "Z" : "n$unit"}]
        lappend nets [expr {$unit % 2 ? [list $before $after] : [list $after $before]}]
    }
    return $nets
}

# netlist from the parameters alone, never from the drawing
proc cravet::resarray::netlist {cell params} {
    set p [check $params]
    set w [dict get $p w]
    set units [dict get $p units]
    set model [model $w]
    set size "l=[cravet::num [length [dict get $p l]]]"
    set unit_ohms [ohms $w [dict get $p l]]

    set text "* $cell: $units $model units, [dict get $p connect], written by lib/resarray.tcl\n"
    append text "* nominal R [format %.1f $unit_ohms] Ohm per unit"
    if {[dict get $p connect] eq "series"} {
        append text ", [format %.1f [expr {$units * $unit_ohms}]] Ohm total"
    }
    append text " (tt, 27 C)\n"
    append text "* $cravet::resarray::formula\n"
    append text ".subckt $cell [join [ports $p]]\n"
    set unit 1
    foreach pair [ends $p] {
        lassign $pair bottom top
        append text "XR$unit $bottom $top B $model $size\n"
        incr unit
    }
    append text "XD1 B B B $model $size\n"
    append text "XD2 B B B $model $size\n"
    append text ".ends $cell\n"
    return $text
}

# Geometry shared by the drawing and the ring list. Unit k (0 and units + 1 are the
# dummies) has its body from k * pitch to k * pitch + w, and from 0 to l upwards.
proc cravet::resarray::plan {p} {
    set w [dict get $p w]
    set l [dict get $p l]
    set pitch [expr {$w + $cravet::rule::res_space}]
    set count [expr {[dict get $p units] + 2}]
    set head $cravet::rule::res_head
    set clear $cravet::rule::res_tap_space
    set right [expr {($count - 1) * $pitch + $w}]
    set inner [list [expr {-$clear}] [expr {-$head - $clear}] \
                   [expr {$right + $clear}] [expr {$l + $head + $clear}]]
    return [dict create pitch $pitch count $count head $head right $right inner $inner]
}

proc cravet::resarray::rings {params} {
    set p [check $params]
    set ring [dict get $p ring]
    set outer [cravet::guardring::outer {*}[dict get [plan $p] inner] $ring]
    return [list [list ptap {*}$outer $ring]]
}

proc cravet::resarray::draw {params} {
    set p [check $params]
    set g [plan $p]
    dict with g {}
    set w [dict get $p w]
    set l [dict get $p l]
    set top [expr {$l + $head}]
    set inset $cravet::rule::m1_mcon_enc_end

    # bodies and heads
    for {set k 0} {$k < $count} {incr k} {
        set x1 [expr {$k * $pitch}]
        set x2 [expr {$x1 + $w}]
        cravet::rect uhrpoly $x1 0 $x2 $l
        cravet::rect xpc $x1 -$head $x2 0
        cravet::rect xpc $x1 $l $x2 $top
    }

    # dummies to the ring in li, both heads
    lassign $inner ix1 - ix2 -
    foreach {x1 x2} [list $ix1 0 $right $ix2] {
        cravet::rect locali $x1 -$head $x2 0
        cravet::rect locali $x1 $l $x2 $top
    }

    # series links in li across the gap, alternately at the top and the bottom
    if {[dict get $p connect] eq "series"} {
        for {set unit 1} {$unit < [dict get $p units]} {incr unit} {
            set x1 [expr {$unit * $pitch}]
            set x2 [expr {$x1 + $pitch + $w}]
            if {$unit % 2} {
                cravet::rect locali $x1 $l $x2 $top
            } else {
                cravet::rect locali $x1 -$head $x2 0
            }
        }
    }

    # met1 pads on the heads that are ports
    set index 1
    set unit 1
    foreach pair [ends $p] {
        set x1 [expr {$unit * $pitch}]
        set x2 [expr {$x1 + $w}]
        foreach net $pair y1 [list -$head $l] y2 [list 0 $top] {
            if {$net ni [ports $p]} continue
            cravet::rect metal1 $x1 $y1 $x2 $y2
            cravet::rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            set pad($net) [list $x1 $y1 $x2 $y2]
        }
        incr unit
    }

    # ring
    set outer [cravet::guardring::draw_ring ptap {*}$inner [dict get $p ring]]

    # ports in netlist order
    foreach net [lrange [ports $p] 0 end-1] {
        cravet::pin $net metal1 $index {*}$pad($net)
        incr index
    }
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 $index $ox1 $oy1 $ox2 [lindex $inner 1]
}
