# Rows of the [[spec]] tables of signoff configurations, and where a row's figure comes
# from, for the tools that write the docs
# usage: source tools/spec_rows.tcl; spec_rows {signoff/lasmira.limits.toml signoff/lasmira.toml}
#        figure_source BENCH NETLIST DRAWN DECKS (DECKS: bench to {deck PATH} or {cells LIST})

# Each row's keys by its name, in the order the files give the rows; quotes dropped. A key is
# read from its own line, and only after the row's name.
proc spec_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set channel [open $path r]
        set in_spec 0
        set name {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^\[\[spec\]\]} $line]} {
                set in_spec 1
                set name {}
            } elseif {[regexp {^\[} $line]} {
                set in_spec 0
            } elseif {$in_spec && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                set value [string trim $value {"}]
                if {$key eq "name"} {
                    set name $value
                }
                if {$name ne {}} {
                    dict set rows $name $key $value
                }
            }
        }
        close $channel
    }
    return $rows
}

# Model, schematic or extracted. signoff calls a run schematic while any block in it is, and
# "configured" where a deck holds cells and not the top, so a deck's instances say which
# drawn cells it holds; a bench run by a command holds the cells of its `cell` key; model
# benches fit the Verilog-A model to the cells (model/run.tcl). DRAWN lists the cells with a
# layout, DECKS maps bench to {deck PATH} or {cells LIST}.
# "gm", "gm and quad", "gm, quad and load"
proc cell_list {cells} {
    if {[llength $cells] < 3} { return [join $cells { and }] }
    return "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end]"
}

proc figure_source {bench netlist drawn decks} {
    set extracted [lmap cell $drawn {string map {lasmira_ {}} $cell}]
    if {[string match model_* $bench]} {
        if {$extracted eq {}} {
            return "model, fitted to the schematic"
        }
        return "model, fitted to extracted [cell_list $extracted], the rest schematic"
    }
    if {$netlist ni {schematic configured} || ![dict exists $decks $bench]} {
        return $netlist
    }
    lassign [dict get $decks $bench] kind value
    if {$kind eq "cells"} {
        set held $value
    } else {
        set channel [open $value r]
        set deck [read $channel]
        close $channel
        set held [lsort -unique [lmap {match cell} \
            [regexp -all -inline -line {\m(lasmira\w*)\s*$} $deck] {set cell}]]
    }
    # the top and its body hold every drawn cell and lasmira_lpk, which is not drawn
    set rest 0
    set used {}
    foreach cell $drawn {
        if {$cell in $held || "lasmira" in $held || "lasmira_body" in $held} {
            lappend used [string map {lasmira_ {}} $cell]
        }
    }
    foreach cell $held {
        if {$cell ni $drawn} {
            set rest 1
        }
    }
    if {$used eq {}} {
        return $netlist
    }
    if {$rest} {
        return "extracted [cell_list $used], the rest schematic"
    }
    return "extracted [cell_list $used]"
}
