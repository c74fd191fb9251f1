#!/usr/bin/env tclsh
# Builds one primitive instance:
#   tclsh lib/generate.tcl GENERATOR CELL OUTDIR key=value ...
# writes OUTDIR/mag/CELL.mag (and a .mag for each subcell), gds/CELL.gds, netlist/CELL.spice
# and netlist/CELL.rings, all or nothing.

source [file join [file dirname [file normalize [info script]]] cravet.tcl]

proc usage {} {
    puts stderr "usage: tclsh lib/generate.tcl [join $cravet::generators |] CELL OUTDIR key=value ..."
    exit 2
}

proc ring_text {rings} {
    set text "# type x1 y1 x2 y2 width (um, outer box)\n"
    foreach ring $rings {
        set row [list [lindex $ring 0]]
        foreach value [lrange $ring 1 end] {lappend row [cravet::num $value]}
        append text [join $row " "] "\n"
    }
    return $text
}

if {[llength $argv] < 3} usage
lassign $argv generator cell outdir
set words [lrange $argv 3 end]
if {$generator ni $cravet::generators} {
    puts stderr "cravet: generator '$generator' is unknown ([join $cravet::generators {, }])"
    exit 2
}
if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
    puts stderr "cravet: cell name '$cell' is not a plain identifier"
    exit 2
}

# everything that can be refused is refused before Magic starts
set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
set rc [file join $root $kit libs.tech magic $kit.magicrc]
if {![file isfile $rc]} {
    puts stderr "cravet: no Magic set-up for kit '$kit' under PDK_ROOT '$root'"
    exit 1
}
if {[catch {
    set params [cravet::parse_params $words]
    set netlist [cravet::${generator}::netlist $cell $params]
    set rings [ring_text [cravet::${generator}::rings $params]]
    set cells [list $cell]
    if {[info commands cravet::${generator}::subcells] ne ""} {
        lappend cells {*}[cravet::${generator}::subcells $cell]
    }
} message]} {
    puts stderr $message
    exit 1
}

set stage [file join $outdir .stage.$cell.[pid]]
file delete -force $stage
file mkdir $stage
set env(CRAVET_GENERATOR) $generator
set env(CRAVET_CELL) $cell
set env(CRAVET_PARAMS) $words
set env(CRAVET_STAGE) $stage
set draw [file join $cravet_dir magic_draw.tcl]
set status [catch {
    exec magic -dnull -noconsole -rcfile $rc $draw </dev/null >& [file join $stage magic.log]
} message]
set drawn [file exists $stage/$cell.gds]
foreach name $cells {
    if {![file exists $stage/$name.mag]} {set drawn 0}
}
if {$status || !$drawn} {
    if {[file exists $stage/magic.log]} {
        set log [open $stage/magic.log]
        puts stderr [read $log]
        close $log
    }
    puts stderr "cravet: Magic did not draw $cell"
    file delete -force $stage
    exit 1
}

set out [open $stage/$cell.spice w]; puts -nonewline $out $netlist; close $out
set out [open $stage/$cell.rings w]; puts -nonewline $out $rings; close $out
set files [list gds $cell.gds netlist $cell.spice netlist $cell.rings]
foreach name $cells {
    lappend files mag $name.mag
}
foreach {folder name} $files {
    file mkdir [file join $outdir $folder]
    file rename -force [file join $stage $name] [file join $outdir $folder $name]
}
file delete -force $stage
