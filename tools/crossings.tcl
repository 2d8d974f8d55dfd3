#!/usr/bin/env tclsh
# Each block's short benches at the crossings of the specification's ranges, written to
# doc/records/crossings.rst, misses too
# usage: tclsh tools/crossings.tcl

package require Tcl 8.6

# name process vdd temp passives
set crossings {
    ss_cold_fast_passives ss 1.62 -40 low
    ss_hot_fast_passives ss 1.62 85 low
    ff_hot_low_supply ff 1.62 85 low
    ff_cold_slow_passives ff 1.98 -40 high
    ff_hot_slow_passives ff 1.98 85 high
    tt_cold_low_supply tt 1.62 -40 typical
    tt_cold_high_supply tt 1.98 -40 typical
    tt_hot_low_supply tt 1.62 85 typical
    tt_hot_high_supply tt 1.98 85 typical
}
set benches {headroom gmdc v2pole startup loopgain modestep cg s11 iip3}

# The record names its run by commit, so it is made from a clean tree
if {[catch {exec git rev-parse --short HEAD} commit] ||
        [catch {exec git status --porcelain} changes] || [string trim $changes] ne {}} {
    puts stderr "crossings: the tree is not clean or its commit is not known; commit first"
    exit 1
}
# drawn blocks, from the layout keys of the project's configuration
set drawn {}
set channel [open signoff/lasmira.toml r]
set section {}
foreach line [split [read $channel] \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
        set cell {}
    } elseif {$section eq "cell" && [regexp {^name\s*=\s*"(.*)"} $line -> cell]} {
    } elseif {$section eq "cell" && [regexp {^layout\s*=} $line]} {
        lappend drawn $cell
    }
}
close $channel

# A configuration of the crossings alone, on top of the project's
file mkdir build/crossings
set config build/crossings/lasmira_crossings.toml
set channel [open $config w]
puts $channel "# Written by tools/crossings.tcl"
puts $channel "include = \"signoff/lasmira.toml\""
set names {}
foreach {name process vdd temp passives} $crossings {
    lappend names $name
    puts $channel "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp"
    if {$passives ne "typical"} {
        puts $channel "res = \"$passives\"\ncap = \"$passives\""
    }
}
close $channel

if {[catch {exec make all 2>@1} output]} {
    puts stderr "crossings: make all failed:\n$output"
    exit 1
}
# signoff sim exits non-zero when a row is missed, which is what this record is for; a run
# that gave no value is kept as a failure in the record. Five cores, so that make curves (three)
# can run beside it
catch {exec signoff sim $config {*}$benches --corner [join $names ,] --samples 0 -j 5 \
    --out build/crossings/out 2>@1} output
set figures {}
set rows {}
set failures {}
foreach line [split $output \n] {
    if {[regexp {^row } $line]} {
        lappend rows $line
    } elseif {[regexp "^([join $benches |]) " $line]} {
        lappend figures $line
    }
    if {[regexp {gave no value|runs failed|ngspice: Error|had not finished} $line]} {
        lappend failures $line
    }
}
if {$figures eq {}} {
    puts stderr "crossings: no figures printed:\n$output"
    exit 1
}

set path doc/records/crossings.rst
set channel [open $path w]
set title "Benches at the crossings"
puts $channel "$title\n[string repeat = [string length $title]]\n"
puts $channel "Written by tools/crossings.tcl (make crossings) on commit $commit from one run of"
puts $channel "``signoff sim build/crossings/lasmira_crossings.toml [join $benches { }] --samples 0 -j 5``,"
puts $channel "with [join $drawn {, }] extracted from their layouts and the other blocks schematic, no"
puts $channel "mismatch. Every row of these benches is judged at each crossing below, including rows"
puts $channel "that the specification states at other corners only.\n"
puts $channel ".. list-table::\n   :header-rows: 1\n"
puts $channel "   * - crossing\n     - process\n     - vdd (V)\n     - temperature (C)\n     - res and cap"
foreach {name process vdd temp passives} $crossings {
    puts $channel "   * - $name\n     - $process\n     - $vdd\n     - $temp\n     - $passives"
}
puts $channel "\nRows\n----\n\n::\n"
foreach line $rows {
    puts $channel "   $line"
}
puts $channel "\nRuns that failed\n----------------\n"
if {$failures eq {}} {
    puts $channel "None."
} else {
    puts $channel "::\n"
    foreach line $failures {
        puts $channel "   $line"
    }
}
puts $channel "\nFigures\n-------\n\n::\n"
foreach line $figures {
    puts $channel "   $line"
}
close $channel
puts "crossings: [llength $rows] rows, [llength $failures] failed runs, written to $path"
