# MIM capacitor array: cap_mim_m3_1 units in common-centroid columns, one capacitor per
# column on one met3 bottom plate. A's top plate goes up and its bottom plate down to
# buses across the array, B's the other way round.

namespace eval cravet::caparray {
    variable keys {size units rows}
    variable model sky130_fd_pr__cap_mim_m3_1
    # nominal tt values of the kit's continuous models (parameters_cap_nom.spice)
    variable area_cap 2.0               ;# fF/um^2, sw_cap_mim_ca
    variable size_delta 0.15            ;# um, sw_cap_mim_dw
    variable bus 1.0                    ;# width of the four buses
    variable bus_gap 2.0                ;# met3 bus to met4 bus on one side, seen from above
    # The top plate is contacted by one strip down the middle of the unit, a fifth of its
    # width. Magic counts met4 over met3 as wiring (84 aF/um^2) even where the capm, tied
    # to the met4, lies between them; a met4 over the whole unit would add 4 % to the
    # extracted capacitor that is not in the silicon.
    variable contact_share 0.2
}

proc cravet::caparray::check {params} {
    variable keys
    cravet::require_keys $params $keys
    set why [dict create low "the capm width (capm.1)"]
    set size [cravet::check_length $params size $cravet::rule::capm_width \
                  $cravet::rule::mim_size_max $why]
    set count [cravet::decimal [dict get $params units] {^[+-]?[0-9]+$}]
    if {$count ne "" && $count >= 1 && $count % 2} {
        error "cravet: parameter units: $count is odd, A and B share a centroid only with an\
            even count of units each (columns ABBA)"
    }
    set units [cravet::check_count $params units 2 $cravet::rule::mim_units_max]
    set rows [cravet::check_count $params rows 1 $cravet::rule::mim_rows_max]
    if {$units % $rows || ($units / $rows) % 2} {
        error "cravet: parameter rows: $units units in $rows rows is not an even count of\
            columns per capacitor, which the ABBA column order needs"
    }
    return [dict create size $size units $units rows $rows]
}

proc cravet::caparray::nominal {size units} {
    variable area_cap
    variable size_delta
    return [expr {$units * $area_cap * ($size + $size_delta) ** 2}]
}

# Netlist from the parameters alone, never from the drawing. The kit gives all m copies
# of an instance one mismatch draw, so mult, which scales that draw by 1/sqrt(mult), is
# set to the unit count to match the separate units of the layout.
proc cravet::caparray::netlist {cell params} {
    variable model
    variable area_cap
    variable size_delta
    set p [check $params]
    dict with p {}
    set side [cravet::num $size]
    set each [cravet::num [nominal $size $units] 2]
    set lines [expr {$rows == 1 ? "row" : "rows"}]
    set text "* $cell: $model array, A and B of $units units of $side x $side um in $rows $lines,\
        common centroid, written by lib/caparray.tcl\n"
    append text "* nominal C $each fF each at tt ([cravet::num $area_cap] fF/um^2 x (w + [cravet::num\
        $size_delta]) x (l + [cravet::num $size_delta]) x $units)\n"
    append text ".subckt $cell TA BA TB BB\n"
    set size_text "W=$side L=$side m=$units mult=$units"
    append text "XA TA BA $model $size_text\n"
    append text "XB TB BB $model $size_text\n"
    append text ".ends $cell\n"
    return $text
}

proc cravet::caparray::rings {params} {
    check $params
    return {}
}

# Capacitor of each column. Column k and its mirror column hold one unit of A and one of B,
# so the array maps onto itself under a half turn that swaps A and B, wiring included.
# A takes the left one of a pair where the pair's offset d (columns - 1 - 2k) has a +,
# and the offsets of A and B then add up alike. Two columns each admit only ABBA, where
# A holds both ends.
proc cravet::caparray::order {columns} {
    set pairs [expr {$columns / 2}]
    if {$pairs == 2} {
        return {A B B A}
    }
    set signs [dict create]
    set d 1
    if {$pairs % 4 == 2} {
        # 11 + 7 = 9 + 5 + 3 + 1
        set signs [dict create 1 - 3 - 5 - 7 + 9 - 11 +]
        set d 13
    }
    for {} {$d < $columns} {incr d 8} {
        foreach step {0 2 4 6} sign {+ - - +} {
            dict set signs [expr {$d + $step}] $sign
        }
    }
    set order [lrepeat $columns {}]
    for {set k 0} {$k < $pairs} {incr k} {
        set left [expr {[dict get $signs [expr {$columns - 1 - 2 * $k}]] eq "+" ? "A" : "B"}]
        set right [expr {$left eq "A" ? "B" : "A"}]
        lset order $k $left
        lset order end-$k $right
    }
    return $order
}

# Geometry of the drawing. The capm of column i, row j has its lower-left corner at
# (i * pitch_x, j * pitch_y).
proc cravet::caparray::plan {p} {
    variable bus
    variable bus_gap
    dict with p {}
    set columns [expr {2 * $units / $rows}]
    set order [order $columns]
    set pitch_x [expr {$size + $cravet::rule::capm_plate_space + 2 * $cravet::rule::capm_m3_enc}]
    set pitch_y [expr {$size + $cravet::rule::capm_space}]
    set width [expr {($columns - 1) * $pitch_x + $size}]
    set height [expr {($rows - 1) * $pitch_y + $size}]

    # the column indices of A and B must add up alike, or the centroids differ
    set sums {A 0 B 0}
    set i 0
    foreach name $order {
        dict incr sums $name $i
        incr i
    }
    if {[dict get $sums A] != [dict get $sums B]} {
        error "cravet: caparray order $order is not common centroid"
    }

    # met3 buses keep capm.11 from every capm; the met4 buses lie beyond them
    set near [expr {$height + $cravet::rule::capm_m3_space}]
    set top_m3 [list $near [expr {$near + $bus}]]
    set top_m4 [list [expr {$near + $bus + $bus_gap}] [expr {$near + 2 * $bus + $bus_gap}]]
    set near [expr {-$cravet::rule::capm_m3_space}]
    set bottom_m3 [list [expr {$near - $bus}] $near]
    set bottom_m4 [list [expr {$near - 2 * $bus - $bus_gap}] [expr {$near - $bus - $bus_gap}]]
    set enc $cravet::rule::capm_m3_enc
    set span [list [expr {-$enc}] [expr {$width + $enc}]]

    # contact strip centred on the unit, so its width differs from the unit's by 10 nm steps
    variable contact_share
    set grid2 [expr {2 * $cravet::rule::grid}]
    set most [expr {$size - 2 * $cravet::rule::capm_mimcc_enc}]
    set steps [expr {floor(($size - max($cravet::rule::mimcc_width, $contact_share * $size)) / $grid2 + 1e-6)}]
    set contact [expr {min($most, $size - $steps * $grid2)}]
    set contact_x [expr {($size - $contact) / 2}]
    return [dict create columns $columns order $order pitch_x $pitch_x pitch_y $pitch_y \
                width $width height $height span $span top_m3 $top_m3 top_m4 $top_m4 \
                bottom_m3 $bottom_m3 bottom_m4 $bottom_m4 contact $contact contact_x $contact_x]
}

proc cravet::caparray::draw {params} {
    set p [check $params]
    set g [plan $p]
    dict with p {}
    dict with g {}
    set enc $cravet::rule::capm_m3_enc
    set inset $cravet::rule::capm_mimcc_enc
    set m4_enc $cravet::rule::mimcc_m4_enc
    lassign $span left right

    # units; one met4 strip joins the contacts of a column
    set i 0
    foreach name $order {
        set x1 [expr {$i * $pitch_x}]
        set x2 [expr {$x1 + $size}]
        set c1 [expr {$x1 + $contact_x}]
        set c2 [expr {$c1 + $contact}]
        set m1 [expr {$c1 - $m4_enc}]
        set m2 [expr {$c2 + $m4_enc}]
        cravet::rect metal3 [expr {$x1 - $enc}] [expr {-$enc}] [expr {$x2 + $enc}] [expr {$height + $enc}]
        for {set j 0} {$j < $rows} {incr j} {
            set y1 [expr {$j * $pitch_y}]
            set y2 [expr {$y1 + $size}]
            cravet::rect mimcap $x1 $y1 $x2 $y2
            cravet::rect mimcc $c1 [expr {$y1 + $inset}] $c2 [expr {$y2 - $inset}]
        }
        # the strip encloses the contacts at both ends as well as at the sides
        cravet::rect metal4 $m1 [expr {$inset - $m4_enc}] $m2 [expr {$height - $inset + $m4_enc}]

        # A: top plate up, bottom plate down; B the other way
        if {$name eq "A"} {
            cravet::rect metal4 $m1 [expr {$height - $inset}] $m2 [lindex $top_m4 0]
            cravet::rect metal3 [expr {$x1 - $enc}] [lindex $bottom_m3 1] [expr {$x2 + $enc}] [expr {-$enc}]
        } else {
            cravet::rect metal4 $m1 [lindex $bottom_m4 1] $m2 $inset
            cravet::rect metal3 [expr {$x1 - $enc}] [expr {$height + $enc}] [expr {$x2 + $enc}] [lindex $top_m3 0]
        }
        incr i
    }

    # buses across the whole array, ports in netlist order
    cravet::rect metal4 $left [lindex $top_m4 0] $right [lindex $top_m4 1]
    cravet::rect metal3 $left [lindex $bottom_m3 0] $right [lindex $bottom_m3 1]
    cravet::rect metal4 $left [lindex $bottom_m4 0] $right [lindex $bottom_m4 1]
    cravet::rect metal3 $left [lindex $top_m3 0] $right [lindex $top_m3 1]
    cravet::pin TA metal4 1 $left [lindex $top_m4 0] $right [lindex $top_m4 1]
    cravet::pin BA metal3 2 $left [lindex $bottom_m3 0] $right [lindex $bottom_m3 1]
    cravet::pin TB metal4 3 $left [lindex $bottom_m4 0] $right [lindex $bottom_m4 1]
    cravet::pin BB metal3 4 $left [lindex $top_m3 0] $right [lindex $top_m3 1]
}
