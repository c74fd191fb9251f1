#!/usr/bin/env tclsh
# Checks parameter sets without drawing: one "GENERATOR key=value ..." per line on stdin,
# one "ok" or "error: ..." per line on stdout. "keys GENERATOR" prints the generator's keys.

source [file join [file dirname [file normalize [info script]]] cravet.tcl]

if {[lindex $argv 0] eq "keys"} {
    set generator [lindex $argv 1]
    if {$generator ni $cravet::generators} {
        puts stderr "cravet: generator '$generator' is unknown"
        exit 2
    }
    puts [set cravet::${generator}::keys]
    exit 0
}

while {[gets stdin line] >= 0} {
    set words [split [string trim $line]]
    set generator [lindex $words 0]
    if {$generator ni $cravet::generators} {
        puts "error: generator '$generator' is unknown"
        continue
    }
    if {[catch {cravet::${generator}::check [cravet::parse_params [lrange $words 1 end]]} message]} {
        puts "error: $message"
    } else {
        puts ok
    }
}
