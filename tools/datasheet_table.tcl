#!/usr/bin/env tclsh
# Results table of doc/datasheet.rst: every row at every corner, from a signoff run's spec/values.csv
# usage: tclsh tools/datasheet_table.tcl VALUES_CSV DATASHEET COMMIT DATE SECONDS

package require Tcl 8.6
package require csv
source [file join [file dirname [info script]] spec_rows.tcl]

proc fail {message} {
    puts stderr "datasheet_table: $message"
    exit 1
}

if {[llength $argv] != 5} {
    puts stderr "usage: datasheet_table.tcl VALUES_CSV DATASHEET COMMIT DATE SECONDS"
    exit 2
}
lassign $argv values_path datasheet_path commit date seconds
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    fail "commit '$commit' is not a hash"
}
if {![regexp {^\d{4}-\d\d-\d\d$} $date]} {
    fail "date '$date' is not YYYY-MM-DD"
}
if {![string is digit -strict $seconds]} {
    fail "run time '$seconds' is not a whole number of seconds"
}
set values_path [file normalize $values_path]
set datasheet_path [file normalize $datasheet_path]
cd [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Configuration as a flat list of table kind and keys, included files first. A key is read from
# its own line only, which holds for every key used here.
proc read_tables {path} {
    set tables {}
    set kind {}
    set keys [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*\[\[?([\w.]+)\]\]?\s*$} $line -> next]} {
            lappend tables $kind $keys
            set kind $next
            set keys [dict create]
        } elseif {[regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set keys $key [string trim $value]
        }
    }
    lappend tables $kind $keys
    set top [lindex $tables 1]
    if {[dict exists $top include]} {
        set tables [concat [read_tables [unquote [dict get $top include]]] $tables]
    }
    return $tables
}

proc unquote {value} {
    if {[regexp {^"([^"]*)"} $value -> inner]} {
        return $inner
    }
    return [lindex [split $value] 0]
}

# Corners, rows, drawn cells and decks
set corners {}
set typical {}
set rows {}
set drawn {}
set decks [dict create]
foreach {kind keys} [read_tables signoff/lasmira.toml] {
    if {![dict exists $keys name]} continue
    set name [unquote [dict get $keys name]]
    switch $kind {
        corner {
            lappend corners $name
            if {[unquote [dict get $keys process]] eq "tt"} {
                set typical $name
            }
        }
        spec {
            lappend rows $name
            set info [dict create]
            foreach key {figure min max unit stretch samples} {
                if {[dict exists $keys $key]} {
                    dict set info $key [unquote [dict get $keys $key]]
                }
            }
            if {![dict exists $info min] && ![dict exists $info max]} {
                fail "row $name has no limit"
            }
            if {[dict exists $keys corners]} {
                dict set info corners [regexp -all -inline {[\w.]+} [dict get $keys corners]]
            }
            set row_info($name) $info
        }
        cell {
            if {[dict exists $keys layout]} {
                lappend drawn $name
            }
        }
        bench {
            if {[dict exists $keys deck]} {
                dict set decks $name [list deck [unquote [dict get $keys deck]]]
            } elseif {[dict exists $keys cell]} {
                dict set decks $name [list cells [regexp -all -inline {[\w.]+} [dict get $keys cell]]]
            }
        }
    }
}
if {$corners eq {} || $rows eq {}} {
    fail "signoff/lasmira.toml gives no corners or no rows"
}

# Corners a row runs at: its own list, the typical corner for mismatch, else every corner
proc row_corners {name} {
    global row_info corners typical
    set info $row_info($name)
    if {[dict exists $info corners]} {
        set listed [dict get $info corners]
    } elseif {[dict exists $info samples]} {
        set listed [list $typical]
    } else {
        return $corners
    }
    foreach corner $listed {
        if {$corner ni $corners} {
            fail "row $name names corner $corner, which the configuration does not give"
        }
    }
    return $listed
}

# Margin to the limit; the worst value has the least
proc margin {name value} {
    set info $::row_info($name)
    set margins {}
    if {[dict exists $info min]} {
        lappend margins [expr {$value - [dict get $info min]}]
    }
    if {[dict exists $info max]} {
        lappend margins [expr {[dict get $info max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Pending reasons of this configuration's rows
set pending [dict create]
foreach line [split [read_text signoff/pending] \n] {
    if {[regexp {^(\S+):spec:(\S+)\s+(.*)$} $line -> config item reason] &&
            [string match $config lasmira]} {
        dict set pending $item $reason
    }
}

proc pending_reason {name} {
    dict for {item reason} $::pending {
        if {[string match $item $name]} {
            return $reason
        }
    }
    return {}
}

# Values: each row's worst at each corner, with the count of points and seeds behind it
set lines [split [string trimright [read_text $values_path] \n] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not start with the header row,where,value,unit,netlist"
}
set sources [dict create]
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set at "$values_path line $number"
    if {![csv::iscomplete $line]} {
        fail "$at has an open quote"
    }
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "$at does not have 5 fields"
    }
    lassign $fields name where value unit netlist
    if {![info exists row_info($name)]} {
        fail "$at has row '$name', which no configuration gives"
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        fail "$at: value '$value' of $name is not a number"
    }
    set info $row_info($name)
    if {[dict exists $info unit] && $unit ne [dict get $info unit]} {
        fail "$at: unit '$unit' of $name is not [dict get $info unit]"
    }
    if {$netlist eq {}} {
        fail "$at: $name has no netlist"
    }
    set corner [lindex [split $where] 0]
    if {$corner ni [row_corners $name]} {
        fail "$at: $name at corner '$corner', where the row does not run"
    }
    if {[info exists seen($name,$where)]} {
        fail "$at: $name at '$where' twice"
    }
    set seen($name,$where) 1
    set point [regsub { sample \d+$} $where {}]
    set seed [expr {[regexp { sample (\d+)$} $where -> sample] ? $sample : {}}]
    dict lappend points($name,$corner) $point $seed
    dict lappend sources $name [figure_source [lindex [split [dict get $row_info($name) figure] .] 0] $netlist $drawn $decks]
    if {![info exists worst($name,$corner)] ||
            [margin $name $value] < [margin $name $worst($name,$corner)]} {
        set worst($name,$corner) $value
    }
}

# Three significant figures, never in exponent form
proc figure_text {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${decimals}f $value]
}

proc count_text {point_seeds} {
    set point_count [dict size $point_seeds]
    set seed_count [llength [lsort -unique [lsearch -all -inline -not [concat {*}[dict values $point_seeds]] {}]]]
    if {$seed_count == 0} {
        return [expr {$point_count > 1 ? " (worst of $point_count points)" : ""}]
    } elseif {$point_count == 1} {
        return " (worst of $seed_count seeds)"
    }
    return " (worst of $point_count points by $seed_count seeds)"
}

proc limit_text {info} {
    set unit [expr {[dict exists $info unit] ? " [dict get $info unit]" : ""}]
    if {[dict exists $info min] && [dict exists $info max]} {
        set text "[dict get $info min] to [dict get $info max]$unit"
    } elseif {[dict exists $info min]} {
        set text "at least [dict get $info min]$unit"
    } else {
        set text "at most [dict get $info max]$unit"
    }
    if {[dict exists $info stretch] && [dict get $info stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# Table
set dash \u2014
set table [list \
    "Written by tools/datasheet_table.tcl (\`\`make datasheet\`\`) from the spec/values.csv of" \
    "\`\`signoff run signoff/lasmira.toml\`\`, as \`\`.ci/run\`\` ran it on a clean clone of commit" \
    "$commit on $date (CI wall time $seconds s). Each figure is the worst at that corner over the" \
    "row's points and mismatch seeds. A dash ($dash) marks a corner where the row does not run." \
    "" \
    ".. list-table::" \
    "   :header-rows: 1" \
    "" \
    "   * - row" \
    "     - limit"]
foreach corner $corners {
    lappend table "     - $corner"
}
lappend table "     - from"
foreach name $rows {
    set info $row_info($name)
    set runs_at [row_corners $name]
    set measured [dict exists $sources $name]
    set reason [pending_reason $name]
    if {!$measured && $reason eq {}} {
        fail "row $name is not in $values_path and not in signoff/pending"
    }
    lappend table "   * - $name" "     - [limit_text $info]"
    foreach corner $corners {
        if {$corner ni $runs_at} {
            lappend table "     - $dash"
        } elseif {!$measured} {
            lappend table "     - not measured"
        } elseif {![info exists worst($name,$corner)]} {
            fail "row $name has no value at corner $corner in $values_path"
        } else {
            lappend table "     - [figure_text $worst($name,$corner)][count_text $points($name,$corner)]"
        }
    }
    if {$measured} {
        lappend table "     - [join [lsort -unique [dict get $sources $name]] {; }]"
    } else {
        lappend table "     - [figure_source [lindex [split [dict get $row_info($name) figure] .] 0] schematic $drawn $decks], not measured: $reason"
    }
}

# Marked part of the datasheet
set text [read_text $datasheet_path]
set begin ".. results: written by tools/datasheet_table.tcl"
set end ".. end of results"
set first [string first "$begin\n" $text]
set last [string first "\n$end\n" $text]
if {$first < 0 || $last < $first} {
    fail "$datasheet_path has no results markers ('$begin', '$end')"
}
set head [string range $text 0 [expr {$first + [string length $begin]}]]
set text "$head\n[join $table \n]\n[string range $text $last end]"
set channel [open $datasheet_path w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel $text
close $channel
