#!/usr/bin/env tclsh
# One bench at some corners on a copy of the project with some lines changed
# usage: tclsh tools/variant.tcl [-samples N] [-at KEY=VALUE] LABEL BENCH CORNER[,CORNER...]
#            [FILE PATTERN REPLACEMENT]...
# Each pattern must match exactly once in its file. Prints the bench's figure and row lines.

package require Tcl 8.6

set samples 0
set at {}
while {[lindex $argv 0] in {-samples -at}} {
    set argv [lassign $argv option value]
    set [string range $option 1 end] $value
}
set argv [lassign $argv label bench corner]
if {$corner eq {} || [llength $argv] % 3} {
    puts stderr "usage: variant.tcl \[-samples N\] \[-at KEY=VALUE\] LABEL BENCH CORNER \[FILE PATTERN REPLACEMENT\]..."
    exit 2
}

set root [pwd]
set copy [file join $root build variants $label]
file delete -force $copy
file mkdir $copy
foreach item {benches layout model signoff spice tools tests Makefile} {
    file copy [file join $root $item] $copy
}

foreach {path pattern replacement} $argv {
    set target [file join $copy $path]
    set channel [open $target r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line -- $pattern $text [string map [list {\n} \n] $replacement] text]
    if {$count != 1} {
        puts stderr "variant $label: '$pattern' matches $count times in $path, not once"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

# The drawn cells are built in the copy, so a changed layout script counts. signoff sim
# exits non-zero when a row is missed, which is a figure all the same; a run that gave no
# value is a failure. Mismatch rows are left out unless -samples asks for them.
cd $copy
if {[catch {exec make all 2>@1} output]} {
    puts stderr "variant $label: make all failed:\n$output"
    exit 1
}
set options [list --samples $samples]
if {$at ne {}} {
    lappend options --at $at
}
catch {exec signoff sim signoff/lasmira.toml $bench --corner $corner {*}$options -j 3 2>@1} output
if {[regexp {gave no value|runs failed} $output]} {
    puts stderr "variant $label: $bench failed:\n$output"
    exit 1
}
set corners [join [split $corner ,] |]
set figures [lsearch -all -inline -regexp [split $output \n] "^($bench ($corners)\[ :\]|row )"]
if {$figures eq {}} {
    puts stderr "variant $label: $bench printed no figures:\n$output"
    exit 1
}
puts [join $figures \n]
