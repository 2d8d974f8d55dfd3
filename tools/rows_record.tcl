#!/usr/bin/env tclsh
# Rows at tt and ss_cold, old against new, into doc/records/rows_before_after.rst
# usage: tclsh tools/rows_record.tcl OLD_DATASHEET OLD_LABEL NEW_DATASHEET NEW_LABEL
#            OLD_BIAS_CSV NEW_BIAS_CSV OLD_LOAD_CSV NEW_LOAD_CSV NEW_CMFB_CSV [RECORD]
# The datasheets are doc/datasheet.rst as tools/datasheet_table.tcl wrote them; the CSVs are
# the spec/values.csv of the cells' own configurations.

package require Tcl 8.6
package require csv

if {[llength $argv] ni {9 10}} {
    puts stderr "usage: rows_record.tcl OLD_DATASHEET OLD_LABEL NEW_DATASHEET NEW_LABEL OLD_BIAS_CSV NEW_BIAS_CSV OLD_LOAD_CSV NEW_LOAD_CSV NEW_CMFB_CSV \[RECORD\]"
    exit 2
}
lassign $argv old_sheet old_label new_sheet new_label old_bias new_bias old_load new_load new_cmfb record
if {$record eq {}} {
    set record doc/records/rows_before_after.rst
}

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# rows of the results table: name -> {limit tt ss_cold ss_hot ff_cold ff_hot}
proc sheet_rows {path} {
    set text [read_text $path]
    set start [string first ".. results: written by tools/datasheet_table.tcl" $text]
    if {$start < 0} {
        error "$path: no results table"
    }
    set rows [dict create]
    set name {}
    set cells {}
    foreach line [split [string range $text $start end] \n] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            if {$name ne {} && $name ne "row"} {
                dict set rows $name $cells
            }
            set name $first
            set cells {}
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lappend cells $cell
        } elseif {$name ne {} && [regexp {^\S} $line]} {
            break
        }
    }
    if {$name ne {} && $name ne "row"} {
        dict set rows $name $cells
    }
    if {[dict size $rows] == 0} {
        error "$path: results table has no rows"
    }
    dict for {row cells} $rows {
        if {[llength $cells] != 7} {
            error "$path: row $row has [llength $cells] cells, not 7"
        }
    }
    return $rows
}

# values.csv of a cell: row,where -> value
proc cell_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a values.csv"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value
        if {![string is double -strict $value]} {
            error "$path: $row at $where is '$value'"
        }
        dict set values $row,$where $value
    }
    return $values
}

set old [sheet_rows $old_sheet]
set new [sheet_rows $new_sheet]

set lines {}
lappend lines ".. list-table:: Mixer rows" "   :header-rows: 1" "" \
    "   * - row" "     - limit" "     - tt, old" "     - tt, new" \
    "     - ss_cold, old" "     - ss_cold, new"
dict for {row cells} $new {
    set before [expr {[dict exists $old $row] ? [dict get $old $row] : [lrepeat 7 "new row"]}]
    lappend lines "   * - $row" "     - [lindex $cells 0]" \
        "     - [lindex $before 1]" "     - [lindex $cells 1]" \
        "     - [lindex $before 2]" "     - [lindex $cells 2]"
}
dict for {row cells} $old {
    if {![dict exists $new $row]} {
        error "row $row of the old datasheet is not in the new one"
    }
}

set cell_rows {
    lasmira_bias startup {at most 2 us} bias
    lasmira_load if_pole {at least 100 MHz} load
    lasmira_cmfb cm_phase_margin {at least 60 deg} cmfb
}
set bias_old [cell_values $old_bias]
set bias_new [cell_values $new_bias]
set load_old [cell_values $old_load]
set load_new [cell_values $new_load]
set cmfb_old [dict create]
set cmfb_new [cell_values $new_cmfb]

proc worst {values row corner limit} {
    set found {}
    dict for {key value} $values {
        if {$key eq "$row,$corner" || [string match "$row,$corner *" $key]} {
            lappend found $value
        }
    }
    if {$found eq {}} {
        return "—"
    }
    set pick [expr {[string match "at most*" $limit] ? "max" : "min"}]
    return [format %.3g [tcl::mathfunc::$pick {*}$found]]
}

lappend lines "" ".. list-table:: Cells' own rows" "   :header-rows: 1" "" \
    "   * - cell" "     - row" "     - limit" "     - tt, old" "     - tt, new" \
    "     - ss_cold, old" "     - ss_cold, new"
foreach {cell row limit short} $cell_rows {
    lappend lines "   * - $cell" "     - $row" "     - $limit"
    foreach corner {tt ss_cold} {
        foreach values [list [set ${short}_old] [set ${short}_new]] {
            lappend lines "     - [worst $values $row $corner $limit]"
        }
    }
}

set title "Rows before and after the bias and IF common-mode changes"
set channel [open $record w]
fconfigure $channel -encoding utf-8
puts $channel $title
puts $channel [string repeat = [string length $title]]
puts $channel ""
puts $channel "Written by tools/rows_record.tcl. Old: $old_label. New: $new_label. Each figure is"
puts $channel "the worst at that corner over the row's points and mismatch seeds; a dash marks a corner"
puts $channel "where the row does not run, and lasmira_cmfb is new. Every drawn cell is extracted"
puts $channel "(lasmira_lpk lumped), and the rows model_cg_error and iip2_model come from the model."
puts $channel ""
puts $channel [join $lines \n]
close $channel
