# Parameter parsing and checks shared by the generators (plain Tcl, no Magic)

namespace eval cravet {}

# key=value words to a dict; a word without '=' or a repeated key is an error
proc cravet::parse_params {words} {
    set params [dict create]
    foreach word $words {
        set at [string first = $word]
        if {$at < 1} {
            error "cravet: parameter '$word' is not key=value"
        }
        set key [string range $word 0 [expr {$at - 1}]]
        if {[dict exists $params $key]} {
            error "cravet: parameter $key: given twice"
        }
        dict set params $key [string range $word [expr {$at + 1}] end]
    }
    return $params
}

# keys left out of a call take these values
proc cravet::with_defaults {params defaults} {
    return [dict merge $defaults $params]
}

# every key of the generator present, and no other
proc cravet::require_keys {params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "cravet: parameter $key: missing"
        }
    }
    dict for {key value} $params {
        if {$key ni $keys} {
            error "cravet: parameter $key: unknown (expected [join $keys {, }])"
        }
    }
}

proc cravet::check_choice {params key choices} {
    set value [dict get $params $key]
    if {$value ni $choices} {
        error "cravet: parameter $key: '$value' is not one of [join $choices {, }]"
    }
    return $value
}

# Text that matches pattern, with its leading zeros dropped, or "" if it does not match.
# Tcl itself reads 066 as octal 54 and 0x42 as hex, so only decimal digits get through.
proc cravet::decimal {text pattern} {
    if {![regexp $pattern $text]} {
        return ""
    }
    return [regsub {^([+-]?)0+(?=[0-9])} $text {\1}]
}

# A length in um on the 5 nm grid, within [low, high]. The optional why is a dict with
# keys low and high, words that say why a value past that end cannot be drawn.
proc cravet::check_length {params key low high {why {}}} {
    set value [decimal [dict get $params $key] {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}]
    if {$value eq ""} {
        error "cravet: parameter $key: '[dict get $params $key]' is not a number"
    }
    foreach {side bound failed text} [list low $low [expr {$value < $low - 1e-9}] under \
                                          high $high [expr {$value > $high + 1e-9}] over] {
        if {$failed} {
            set limit [expr {$side eq "low" ? "minimum" : "maximum"}]
            set message "cravet: parameter $key: $value um is $text the $limit of [cravet::num $bound] um"
            if {[dict exists $why $side]} {
                append message ", " [dict get $why $side]
            }
            error $message
        }
    }
    set steps [expr {$value / $cravet::rule::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "cravet: parameter $key: $value um is off the $cravet::rule::grid um grid"
    }
    return [expr {round($steps) * $cravet::rule::grid}]
}

proc cravet::check_count {params key low high} {
    set value [decimal [dict get $params $key] {^[+-]?[0-9]+$}]
    if {$value eq ""} {
        error "cravet: parameter $key: '[dict get $params $key]' is not a whole number"
    }
    if {$value < $low || $value > $high} {
        error "cravet: parameter $key: $value is outside $low to $high"
    }
    return [expr {int($value)}]
}

# number formatting for netlists and ring lists, trailing zeros dropped
proc cravet::num {value {digits 3}} {
    set text [format %.${digits}f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0"} {set text 0}
    return $text
}

# Comment line of a MOS netlist that counts the dummy gates drawn beside its devices. LVS drops
# the dummies, so checks/ring_check.py reads this line to count every channel of the layout.
proc cravet::dummy_line {count} {
    return "* dummy channels $count\n"
}

# dnw 1 puts an NMOS into an isolated p-well; a PMOS already sits in a well of its own
proc cravet::check_dnw {params kind} {
    set dnw [cravet::check_count $params dnw 0 1]
    if {$dnw && $kind ni {nfet ptap}} {
        error "cravet: parameter dnw: 1 needs an NMOS in a p-tap ring, not $kind, because a\
            deep n-well isolates a p-well and a PMOS already sits in an n-well of its own"
    }
    return $dnw
}
