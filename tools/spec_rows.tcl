# Rows of the [[spec]] tables of signoff configurations, for the tools that write the docs
# usage: source tools/spec_rows.tcl; spec_rows {signoff/lasmira.limits.toml signoff/lasmira.toml}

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
