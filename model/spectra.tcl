#!/usr/bin/env tclsh
# The model's long spectra, too long for CI: IIP2 and IIP3 against LO frequency for each of
# the twelve seeds of iip2_model (tt, 1.62 V), the model fitted to that seed's transistors
# (model/run.tcl spectra). Written to doc/records/model_spectra.rst, failed seeds too.
# usage: tclsh model/spectra.tcl

package require Tcl 8.6

set seeds 12
set out build/spectra/out

file mkdir build/spectra
set config build/spectra/lasmira_spectra.toml
set channel [open $config w]
puts $channel "# Written by model/spectra.tcl"
puts $channel "include = \"signoff/lasmira.toml\"\n"
puts $channel "\[\[bench\]\]\nname = \"model_spectra\"\ncommand = \"tclsh model/run.tcl spectra\""
puts $channel "cell = \[\"lasmira_gm\", \"lasmira_quad\", \"lasmira_lo_ac\", \"lasmira_load\",\
    \"lasmira_bias\", \"lasmira_mode\", \"lasmira_lpk\"\]\nminutes = 20"
close $channel

set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- model spice layout benches signoff] ne {}} {
    append commit " with uncommitted changes"
}
file delete -force $out
set started [clock seconds]
# signoff sim exits non-zero on a missed row; each corner's table is read below, and a
# missing one is a failure of that corner
catch {exec signoff sim $config model_spectra --corner tt --at vdd=1.62 --samples $seeds -j 3 \
    --out $out 2>@1} output
set seconds [expr {[clock seconds] - $started}]

set path doc/records/model_spectra.rst
set channel [open $path w]
set title "Model spectra against LO frequency"
puts $channel "$title\n[string repeat = [string length $title]]\n"
puts $channel "Written by model/spectra.tcl (make spectra) from one signoff sim run of commit $commit"
puts $channel "([clock format $started -format %Y-%m-%d -gmt 1], $seconds s). For each of the $seeds mismatch seeds of"
puts $channel "iip2_model (tt, 1.62 V, HL) the Verilog-A model is fitted to that seed's transistors"
puts $channel "(lasmira_gm and lasmira_quad extracted, the rest schematic), then run at each LO: IIP2"
puts $channel "with tones at LO + 10 and + 13 MHz, IIP3 with tones at LO + 20 and + 30 MHz, -20 dBm a"
puts $channel "tone. The figures are the model's. Its transconductor is the DC polynomial, so its IIP3"
puts $channel "leaves out what sets the transistors' IIP3 at 2.4 GHz (v2's pole, the junction"
puts $channel "capacitance at v2 and op, the quad's commutation against the signal current) and reads"
puts $channel "far higher than the transistors' iip3 bench; it is here for the model's own record, not"
puts $channel "as the mixer's IIP3.\n"

# lo -> list of {seed iip2 iip3}
set points [dict create]
set failed {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set table [file join $out spec model_spectra tt_vdd_1.62_sample_$seed spectra.txt]
    set lines {}
    if {[file isfile $table]} {
        set data [open $table r]
        set lines [split [string trim [read $data]] \n]
        close $data
    }
    if {[llength $lines] != 19 || [lindex $lines 0] ne "lo_ghz iip2_dbm iip3_dbm p1_dbv"} {
        lappend failed $seed
        continue
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "$table: unparsed line '$line'"
        }
        lassign $line lo iip2 iip3
        dict lappend points $lo [list $seed $iip2 $iip3]
    }
}

if {$failed ne {}} {
    puts $channel "Seeds that gave no complete table: [join $failed {, }]. signoff sim said:\n\n::\n"
    foreach line [split $output \n] {
        puts $channel "   $line"
    }
    puts $channel ""
}
if {[dict size $points]} {
    puts $channel ".. list-table::\n   :header-rows: 1\n"
    puts $channel "   * - LO (GHz)\n     - worst IIP2 (dBm)\n     - its seed\n     - median IIP2 (dBm)\n     - worst IIP3 (dBm)"
    dict for {lo entries} $points {
        set by_iip2 [lsort -real -index 1 $entries]
        set worst [lindex $by_iip2 0]
        set median [lindex $by_iip2 [expr {[llength $by_iip2] / 2}] 1]
        set iip3 [lindex [lsort -real -index 2 $entries] 0 2]
        puts $channel "   * - $lo\n     - [lindex $worst 1]\n     - [lindex $worst 0]\n     - $median\n     - $iip3"
    }
    puts $channel ""
}
close $channel
puts "spectra: $seeds seeds, [llength $failed] failed, written to $path"
exit [expr {[llength $failed] > 0}]
