#!/usr/bin/env tclsh
# Spread of the bias and IF levels over mismatch seeds, before and after, into doc/records/spread.rst
# usage: tclsh tools/spread_record.tcl BEFORE_LABEL BEFORE_RUNS AFTER_LABEL AFTER_RUNS [RECORD]
# Each RUNS folder holds the spread bench's run folders CORNER_sample_N/run.log of one
# signoff sim run.

package require Tcl 8.6

set quantities {
    degen_mv     {reference, v(degen)}  mV 1
    quad_ma      {quad current}         mA 3
    supply_ma    {supply current}       mA 3
    if_cm_mv     {IF common mode}       mV 1
    if_offset_mv {IF offset}            mV 1
}
set corners {tt ss_cold ff_hot}

if {[llength $argv] ni {4 5}} {
    puts stderr "usage: spread_record.tcl BEFORE_LABEL BEFORE_RUNS AFTER_LABEL AFTER_RUNS \[RECORD\]"
    exit 2
}
lassign $argv before_label before_runs after_label after_runs record
if {$record eq {}} {
    set record doc/records/spread.rst
}

# values(CORNER,NAME) over the seeds; a run without every figure is an error
proc read_runs {folder} {
    global quantities corners
    set values [dict create]
    foreach corner $corners {
        set logs [glob -nocomplain -directory $folder ${corner}_sample_*/run.log]
        if {[llength $logs] != 12} {
            error "$folder: [llength $logs] runs at $corner, not 12"
        }
        foreach log $logs {
            set channel [open $log r]
            set text [read $channel]
            close $channel
            foreach {name label unit digits} $quantities {
                if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                        || ![string is double -strict $value]} {
                    error "$log: no $name"
                }
                dict lappend values $corner,$name $value
            }
        }
    }
    return $values
}

proc statistics {list} {
    set count [llength $list]
    set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
    set sum 0.0
    foreach value $list {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $mean [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $sigma]
}

proc cells {list digits relative} {
    lassign [statistics $list] mean low high sigma
    set range "[format %.${digits}f $low] to [format %.${digits}f $high]"
    set spread [format %.${digits}f $sigma]
    if {$relative} {
        append spread " ([format %.1f [expr {100.0 * $sigma / $mean}]]%)"
    }
    return [list $range $spread]
}

set before [read_runs $before_runs]
set after [read_runs $after_runs]

set lines {}
foreach corner $corners {
    lappend lines "" ".. list-table:: $corner" "   :header-rows: 1" "" \
        "   * - quantity" "     - before, range" "     - before, sigma" \
        "     - after, range" "     - after, sigma"
    foreach {name label unit digits} $quantities {
        # levels that sit near a fixed value get no relative sigma
        set relative [expr {$name ni {if_cm_mv if_offset_mv}}]
        lappend lines "   * - $label ($unit)"
        foreach values [list $before $after] {
            lassign [cells [dict get $values $corner,$name] $digits $relative] range spread
            lappend lines "     - $range" "     - $spread"
        }
    }
}

set title "Bias and IF levels over mismatch"
set channel [open $record w]
puts $channel $title
puts $channel [string repeat = [string length $title]]
puts $channel ""
puts $channel "Written by tools/spread_record.tcl from two signoff sim runs of the ``spread`` bench over"
puts $channel "twelve fixed mismatch seeds at each corner, HL, LO at rest (the switches at the LO"
puts $channel "crossing), every drawn cell extracted. Before: $before_label. After: $after_label."
puts $channel "The reference is v(degen), the quad current the sum of both sides, and sigma is the"
puts $channel "sample standard deviation, relative to the mean in parentheses."
puts $channel [join $lines \n]
close $channel
