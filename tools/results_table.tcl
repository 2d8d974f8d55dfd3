#!/usr/bin/env tclsh
# Results table of README.md, from a signoff run's spec/values.csv and the configurations' rows
# usage: tclsh tools/results_table.tcl VALUES_CSV README

package require Tcl 8.6
package require csv

lassign $argv values_path readme_path
if {$values_path eq {} || $readme_path eq {}} {
    puts stderr "usage: results_table.tcl VALUES_CSV README"
    exit 2
}

# Rows and limits, in the order the configurations give them
source [file join [file dirname [info script]] spec_rows.tcl]
set spec [spec_rows {signoff/lasmira.limits.toml signoff/lasmira.toml}]
set rows [dict keys $spec]
array set row_info $spec

# Drawn cells of the configuration, and each bench's deck or cell list
set drawn {}
set decks [dict create]
set channel [open signoff/lasmira.toml r]
set section {}
set name {}
foreach line [split [read $channel] \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
        set name {}
    } elseif {[regexp {^name\s*=\s*"(.*)"} $line -> name]} {
    } elseif {$section eq "cell" && [regexp {^layout\s*=} $line]} {
        lappend drawn $name
    } elseif {$section eq "bench" && [regexp {^deck\s*=\s*"(.*)"} $line -> deck]} {
        dict set decks $name [list deck $deck]
    } elseif {$section eq "bench" && [regexp {^cell\s*=\s*\[(.*)\]} $line -> cells]} {
        dict set decks $name [list cells [regexp -all -inline {[\w.]+} $cells]]
    }
}
close $channel

# Worst value of each row over its corners and samples
set channel [open $values_path r]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "results_table: unexpected header in $values_path: $header"
    exit 1
}
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] name where value unit netlist
    if {![info exists row_info($name)]} {
        puts stderr "results_table: $values_path has a row $name that no configuration gives"
        exit 1
    }
    if {![string is double -strict $value]} continue
    set info $row_info($name)
    set lower [dict exists $info min]
    if {![info exists worst($name)] ||
            ($lower && $value < [lindex $worst($name) 0]) ||
            (!$lower && $value > [lindex $worst($name) 0])} {
        set worst($name) [list $value $where $netlist]
    }
}
close $channel

set table [list "| row | limit | value | unit | where | from |" "|---|---|---|---|---|---|"]
foreach name $rows {
    set info $row_info($name)
    set limit [expr {[dict exists $info min] ? "at least [dict get $info min]" : "at most [dict get $info max]"}]
    if {[dict exists $info stretch]} {
        append limit " (stretch)"
    }
    set unit [expr {[dict exists $info unit] ? [dict get $info unit] : ""}]
    if {[info exists worst($name)]} {
        lassign $worst($name) value where netlist
        lappend table "| $name | $limit | [format %.4g $value] | $unit | $where | [figure_source [lindex [split [dict get $row_info($name) figure] .] 0] $netlist $drawn $decks] |"
    } else {
        lappend table "| $name | $limit | not measured | $unit | | |"
    }
}

# Replace the marked part of the README
set channel [open $readme_path r]
set text [read $channel]
close $channel
set begin "<!-- results: written by tools/results_table.tcl -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results_table: $readme_path has no results markers"
    exit 1
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set channel [open $readme_path w]
puts -nonewline $channel $text
close $channel
