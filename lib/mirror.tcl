# Current mirror: a reference device R and outputs O1..On with a common gate, source and
# bulk on one diffusion strip. Units are two fingers around one drain, as in the pair. A
# finger is a stack of s gates of length L in series, built at the unit's pitch.

namespace eval cravet::mirror {
    variable keys {device w l fingers ratio outputs stack pattern dummies ring dnw}
    variable defaults {dnw 0}
    variable strip_max 1000.0
}

proc cravet::mirror::check {params} {
    variable keys
    variable defaults
    variable strip_max
    set params [cravet::with_defaults $params $defaults]
    cravet::require_keys $params $keys
    set p [cravet::pair::check_strip $params 16]
    dict set p ratio [cravet::check_count $params ratio 1 8]
    dict set p outputs [cravet::check_count $params outputs 1 4]
    dict set p stack [cravet::check_count $params stack 1 8]
    set length [dict get [plan $p] length]
    if {$length > $strip_max} {
        error "cravet: parameters l, fingers, ratio, outputs, stack: the strip would be\
            [cravet::num $length 1] um long, over the [cravet::num $strip_max] um that one strip may take"
    }
    return $p
}

# reference first, then the outputs in port order
proc cravet::mirror::devices {p} {
    set names R
    for {set k 1} {$k <= [dict get $p outputs]} {incr k} {
        lappend names O$k
    }
    return $names
}

proc cravet::mirror::drain {name} {
    return [expr {$name eq "R" ? "DR" : "D[string range $name 1 end]"}]
}

proc cravet::mirror::finger_count {p name} {
    set fingers [dict get $p fingers]
    return [expr {$name eq "R" ? $fingers : $fingers * [dict get $p ratio]}]
}

# Netlist from the parameters alone, never from the drawing. Unstacked fingers are one
# line with m = mult = fingers (mult spreads the kit's one mismatch draw per instance, as in
# the pair). Stacked fingers are written one stack at a time, because netgen does not merge
# devices in series and every stack has inner nodes of its own.
proc cravet::mirror::netlist {cell params} {
    set p [check $params]
    set model [cravet::pair::model [dict get $p device]]
    set w [dict get $p w]
    set stack [dict get $p stack]
    set region [dict get [plan $p] region]
    set area [cravet::num [expr {$region * $w / 2}] 6]
    set perimeter [cravet::num [expr {$region + $w}]]
    set junctions "ad=$area as=$area pd=$perimeter ps=$perimeter"
    set names [devices $p]

    set text "* $cell: lvt $model mirror 1:[dict get $p ratio] with [dict get $p outputs] output(s),"
    append text " stack $stack, [dict get $p pattern], written by lib/mirror.tcl\n"
    append text [cravet::dummy_line [expr {2 * [dict get $p dummies]}]]
    append text ".subckt $cell [join [lmap name $names {drain $name}]] G S\
        [cravet::guardring::bulk_ports [dict get $p dnw]]\n"
    foreach name $names {
        set fingers [finger_count $p $name]
        set size "W=[cravet::num $w] L=[cravet::num [dict get $p l]]"
        if {$stack == 1} {
            append text "X$name [drain $name] G S B $model $size m=$fingers mult=$fingers $junctions\n"
            continue
        }
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set nodes [list [drain $name]]
            for {set j 1} {$j < $stack} {incr j} {
                lappend nodes [string tolower $name]_${finger}_$j
            }
            lappend nodes S
            for {set j 0} {$j < $stack} {incr j} {
                append text "X${name}_${finger}_[expr {$j + 1}] [lindex $nodes $j] G\
                    [lindex $nodes [expr {$j + 1}]] B $model $size m=1 $junctions\n"
            }
        }
    }
    append text ".ends $cell\n"
    return $text
}

# Device of each unit along the strip. Interdigitated: every step places the device that
# is furthest behind its share. Common centroid: half of each device that way, then the
# same half mirrored, so every device is centred on the strip.
proc cravet::mirror::units {p} {
    set counts {}
    foreach name [devices $p] {
        dict set counts $name [expr {[finger_count $p $name] / 2}]
    }
    if {[dict get $p pattern] eq "abab"} {
        return [spread $counts]
    }
    set half [spread [dict map {name count} $counts {expr {$count / 2}}]]
    return [concat $half [lreverse $half]]
}

proc cravet::mirror::spread {counts} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set placed [dict map {name count} $counts {expr 0}]
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        dict for {name count} $counts {
            set behind [expr {double($count) * $step / $total - [dict get $placed $name]}]
            if {$best eq "" || $behind > $most + 1e-9} {
                set best $name
                set most $behind
            }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

# Roles along the strip: every gate (device name, left or right) and every diffusion
# region (S, a drain net, or "" for the inner node of a stack).
proc cravet::mirror::roles {p} {
    set dummies [dict get $p dummies]
    set stack [dict get $p stack]
    set gates [lrepeat $dummies left]
    set regions [lrepeat $dummies S]
    foreach name [units $p] {
        foreach side {source drain} {
            lappend regions [expr {$side eq "source" ? "S" : [drain $name]}]
            lappend gates $name
            for {set j 1} {$j < $stack} {incr j} {
                lappend regions ""
                lappend gates $name
            }
        }
    }
    lappend regions {*}[lrepeat [expr {$dummies + 1}] S]
    lappend gates {*}[lrepeat $dummies right]
    return [list $gates $regions]
}

# Geometry shared by the drawing and the ring list
proc cravet::mirror::plan {p} {
    lassign [roles $p] gates regions
    set g [cravet::pair::strip [dict get $p w] [dict get $p l] $gates $regions]
    dict with g {}
    set track [expr {$bus + $cravet::rule::m1_space}]
    # drain buses from the middle of the top band upwards, reference lowest
    set drain1 [expr {$top1 + ($band - $bus) / 2}]
    set count [expr {[dict get $p outputs] + 1}]
    set drain_top [expr {$drain1 + ($count - 1) * $track + $bus}]
    set sourceb2 [expr {$bottom1 + ($band - $bus) / 2 - $cravet::rule::m1_space}]
    set sourceb1 [expr {$sourceb2 - $bus}]
    set pad $band
    set reach 0.37
    set margin 0.3
    set inner [list [expr {-$reach - $pad - $margin}] [expr {$sourceb1 - $margin}] \
                   [expr {$length + $reach + $pad + $margin}] [expr {$drain_top + $margin}]]
    set ringtype [expr {[dict get $p device] eq "nfet" ? "ptap" : "ntap"}]
    return [dict merge $g [dict create gates $gates regions $regions track $track \
                drain1 $drain1 sourceb1 $sourceb1 sourceb2 $sourceb2 pad $pad reach $reach \
                inner $inner ringtype $ringtype]]
}

proc cravet::mirror::rings {params} {
    set p [check $params]
    set g [plan $p]
    return [cravet::guardring::rows [dict get $g ringtype] [dict get $g inner] \
                [dict get $p ring] [dict get $p dnw]]
}

proc cravet::mirror::draw {params} {
    set p [check $params]
    set g [plan $p]
    dict with g {}
    set w [dict get $p w]
    set l [dict get $p l]
    set dummies [dict get $p dummies]
    lassign [cravet::pair::layers [dict get $p device]] diff gate contact
    set enc_end $cravet::rule::licon_diff_enc_end
    set li_end [expr {$cravet::rule::li_licon_enc_end - $enc_end}]
    set gap $cravet::rule::licon_gate
    set cut $cravet::rule::licon
    set over $cravet::rule::m1_mcon_enc_end
    set endcap $cravet::rule::poly_endcap
    set space $cravet::rule::poly_space

    # strip
    cravet::rect $diff 0 0 $length $w

    # active gates run down to the gate bus, dummies up to their bars
    set left_end 0; set right_start $length
    set i 0
    foreach role $gates {
        set x1 [expr {$region + $i * $pitch}]
        set x2 [expr {$x1 + $l}]
        switch -- $role {
            left    {set y1 [expr {-$endcap}]; set y2 $top2; set left_end $x2}
            right   {set y1 [expr {-$endcap}]; set y2 $top2
                     if {$x1 < $right_start} {set right_start $x1}}
            default {set y1 $bottom1; set y2 [expr {$w + $endcap}]}
        }
        cravet::rect poly $x1 $y1 $x2 $y2
        cravet::rect $gate $x1 0 $x2 $w
        incr i
    }

    # gate bus with a contacted pad at each end; dummy bars with li pads
    set left1 [expr {-$reach - $pad}]
    set left2 [expr {-$reach}]
    set right1 [expr {$length + $reach}]
    set right2 [expr {$length + $reach + $pad}]
    cravet::rect poly $left1 $bottom1 $right2 $bottom2
    cravet::rect poly $left1 $top1 $left_end $top2
    cravet::rect poly $right_start $top1 $right2 $top2
    set inset [expr {($pad - $cut) / 2}]
    foreach {x y metal} [list $left1 $bottom1 1 $right1 $bottom1 1 $left1 $top1 0 $right1 $top1 0] {
        cravet::rect locali $x $y [expr {$x + $pad}] [expr {$y + $pad}]
        cravet::rect pc [expr {$x + $inset}] [expr {$y + $inset}] \
            [expr {$x + $inset + $cut}] [expr {$y + $inset + $cut}]
        if {$metal} {
            cravet::rect metal1 $x $y [expr {$x + $pad}] [expr {$y + $pad}]
            cravet::rect mcon [expr {$x + $inset}] [expr {$y + $inset}] \
                [expr {$x + $inset + $cut}] [expr {$y + $inset + $cut}]
        }
    }

    # Straps: sources down to the S bus (up to the dummy bars too at the strip ends),
    # drains up to the bus of their net. A stack's inner nodes are not contacted.
    set names [devices $p]
    set last [expr {[llength $regions] - 1}]
    set straps [dict create S {}]
    set level [dict create]
    set k 0
    foreach name $names {
        dict set level [drain $name] $k
        incr k
    }
    set j 0
    foreach net $regions {
        set x1 [expr {$j * $pitch + $gap}]
        set x2 [expr {$x1 + $cut}]
        if {$net eq ""} {
            incr j
            continue
        }
        if {$net eq "S"} {
            set y1 $sourceb1
            set y2 [expr {$j <= $dummies || $j >= $last - $dummies ? $top2 : $w + $li_end}]
            set via [expr {$sourceb1 + $over}]
        } else {
            set bus1 [expr {$drain1 + [dict get $level $net] * $track}]
            set y1 [expr {-$li_end}]
            set y2 [expr {$bus1 + $bus}]
            set via [expr {$bus1 + $over}]
        }
        cravet::rect locali $x1 $y1 $x2 $y2
        cravet::rect $contact $x1 $enc_end $x2 [expr {$w - $enc_end}]
        cravet::rect mcon $x1 $via $x2 [expr {$via + $cut}]
        dict lappend straps [expr {$net eq "S" ? "S" : "D"}] $x1
        incr j
    }

    # dummy bars tied to the source straps of their ends
    cravet::rect locali $left1 $top1 [expr {$dummies * $pitch + $gap + $cut}] $top2
    cravet::rect locali [expr {($last - $dummies) * $pitch + $gap}] $top1 $right2 $top2

    # met1 buses; every drain bus spans every drain strap, so they are alike
    set drains [dict get $straps D]
    set dx1 [expr {[tcl::mathfunc::min {*}$drains] - $over}]
    set dx2 [expr {[tcl::mathfunc::max {*}$drains] + $cut + $over}]
    foreach name $names {
        set bus1 [expr {$drain1 + [dict get $level [drain $name]] * $track}]
        cravet::rect metal1 $dx1 $bus1 $dx2 [expr {$bus1 + $bus}]
        dict set boxes [drain $name] [list $dx1 $bus1 $dx2 [expr {$bus1 + $bus}]]
    }
    set sources [dict get $straps S]
    set sx1 [expr {[tcl::mathfunc::min {*}$sources] - $over}]
    set sx2 [expr {[tcl::mathfunc::max {*}$sources] + $cut + $over}]
    cravet::rect metal1 $sx1 $sourceb1 $sx2 $sourceb2

    # ring
    lassign $inner x1 y1 x2 y2
    set outer [cravet::guardring::draw_ring $ringtype $x1 $y1 $x2 $y2 [dict get $p ring]]

    # ports in netlist order
    set index 1
    foreach name $names {
        cravet::pin [drain $name] metal1 $index {*}[dict get $boxes [drain $name]]
        incr index
    }
    cravet::pin G metal1 $index $left1 $bottom1 $left2 $bottom2
    cravet::pin S metal1 [incr index] $sx1 $sourceb1 $sx2 $sourceb2
    lassign $outer ox1 oy1 ox2 oy2
    cravet::pin B metal1 [incr index] $ox1 $oy1 $ox2 $y1
    cravet::pair::draw_dnw $p $outer [incr index]
}
