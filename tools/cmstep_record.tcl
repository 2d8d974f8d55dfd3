#!/usr/bin/env tclsh
# IF common-mode loop: step at tt against the loop bench's margin, into doc/records/cm_step.rst
# usage: tclsh tools/cmstep_record.tcl

package require Tcl 8.6

proc figure {output prefix name} {
    foreach line [split $output \n] {
        if {[string first $prefix $line] == 0 && [regexp "\[ ,\]$name=(\[-0-9.eE+\]+)" $line -> value]} {
            return $value
        }
    }
    error "no $name in the runs starting '$prefix'"
}

# cmstep is no row, so the copy's configuration gains it as a bench
set bench {name = "cmstep"\ndeck = "benches/cmstep.sp"\nminutes = 2\n\n[[bench]]\nname = "noise"}
set rows {}
foreach hl {1 0} mode {HL LP} {
    set step [exec tclsh tools/variant.tcl -at hl=$hl cmstep_$hl cmstep tt \
        signoff/lasmira.toml {^name = "noise"$} $bench]
    set loop [exec tclsh tools/variant.tcl -at hl=$hl cmloop_$hl cmloop tt]
    set prefix "cmstep tt hl="
    lappend rows "   * - $mode" \
        "     - [format %.1f [figure $loop "cmloop tt hl=" cm_phase_margin_deg]]" \
        "     - [format %.1f [figure $loop "cmloop tt hl=" cm_ugb_mhz]]" \
        "     - [format %.2f [figure $step $prefix cm_step_overshoot_pct]]" \
        "     - [format %.1f [figure $step $prefix cm_step_margin_deg]]" \
        "     - [format %.1f [figure $step $prefix cm_step_settle_ns]]" \
        "     - [format %.4f [figure $step $prefix cm_step_tracking]]"
}

set title "IF common-mode step"
set channel [open doc/records/cm_step.rst w]
puts $channel $title
puts $channel [string repeat = [string length $title]]
puts $channel ""
puts $channel "Written by tools/cmstep_record.tcl from signoff sim runs at tt of the ``cmloop`` bench"
puts $channel "and the ``cmstep`` bench, every drawn cell extracted, LO at rest. ``cmstep`` puts a 5 mV"
puts $channel "step where ``cmloop`` breaks the loop, in common mode between the IF nodes and the sense"
puts $channel "resistors, and reads the IF common mode. The step margin is the phase margin of a"
puts $channel "two-pole loop with the same overshoot. Tracking is the IF level's final move over the"
puts $channel "step, 1 less the loop's 1/(1 + T)."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - mode"
puts $channel "     - cmloop margin (deg)"
puts $channel "     - crossing (MHz)"
puts $channel "     - step overshoot (%)"
puts $channel "     - step margin (deg)"
puts $channel "     - 1% settling (ns)"
puts $channel "     - tracking"
puts $channel [join $rows \n]
close $channel
