# Loads the cravet library: rules, parameter checks, generators
namespace eval cravet {
    variable generators {pair mirror guardring ringtest resarray caparray}
}
set cravet_dir [file dirname [file normalize [info script]]]
foreach part [list rules params draw {*}$cravet::generators] {
    source [file join $cravet_dir $part.tcl]
}
unset part
