# Guard ring: p-tap or n-tap, closed in tap, li and met1, around an empty inner box.
# The n-tap ring's n-well covers the inner box, ready for PMOS devices.

namespace eval cravet::guardring {
    variable keys {type width height ring}
}

proc cravet::guardring::check {params} {
    variable keys
    cravet::require_keys $params $keys
    set type [cravet::check_choice $params type {ptap ntap}]
    set width [cravet::check_length $params width 0.5 200]
    set height [cravet::check_length $params height 0.5 200]
    set ring [cravet::check_length $params ring $cravet::rule::tap_width 5]
    return [dict create type $type width $width height $height ring $ring]
}

proc cravet::guardring::netlist {cell params} {
    set p [check $params]
    set text "* $cell: [dict get $p type] guard ring, written by lib/guardring.tcl\n"
    append text ".subckt $cell B\n"
    append text ".ends $cell\n"
    return $text
}

proc cravet::guardring::rings {params} {
    set p [check $params]
    set ring [dict get $p ring]
    return [list [list [dict get $p type] [expr {-$ring}] [expr {-$ring}] \
                      [expr {[dict get $p width] + $ring}] \
                      [expr {[dict get $p height] + $ring}] $ring]]
}

proc cravet::guardring::draw {params} {
    set p [check $params]
    set outer [cravet::draw_ring [dict get $p type] 0 0 \
                   [dict get $p width] [dict get $p height] [dict get $p ring]]
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 1 $ox1 $oy1 $ox2 0
}
