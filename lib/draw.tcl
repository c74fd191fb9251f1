# Drawing helpers for Magic, coordinates in um

namespace eval cravet {}

proc cravet::internal {um} {
    return [expr {round($um / $cravet::rule::grid)}]
}

proc cravet::rect {type x1 y1 x2 y2} {
    magic::box values [cravet::internal $x1] [cravet::internal $y1] \
        [cravet::internal $x2] [cravet::internal $y2]
    magic::paint $type
}

# labelled port on a drawn shape, numbered in netlist order
proc cravet::pin {name layer index x1 y1 x2 y2} {
    magic::box values [cravet::internal $x1] [cravet::internal $y1] \
        [cravet::internal $x2] [cravet::internal $y2]
    magic::label $name c $layer
    magic::port make $index
}

# Closed guard ring around the inner box, in tap, li and met1.
# Contacts and mcons are stacked in strips; the side strips stop short of the
# corners so the cut arrays of two strips never come within licon.2.
proc cravet::draw_ring {type x1 y1 x2 y2 width} {
    switch -- $type {
        ptap {set tap psd; set contact psc}
        ntap {set tap nsd; set contact nsc}
    }
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                   [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]

    if {$type eq "ntap"} {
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
