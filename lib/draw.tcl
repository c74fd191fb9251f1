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
