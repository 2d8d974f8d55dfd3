#!/usr/bin/env tclsh
# Command of the stress bench: the largest |Vgs|, |Vgd| or |Vds| of any MOSFET in the mixer,
# over the runs of benches/stress.sp, less the corner's supply.
# usage: tclsh tools/stress.tcl
# Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The devices are read from
# the cells as signoff holds them (the drawn ones extracted, on their own terminal nets) and
# from the top, spice/lasmira.sp, expanded from the bench's xdut line.

package require Tcl 8.6

namespace eval stress {}

# Lines of a SPICE file, continuations joined, comments and blank lines dropped, lower case
proc stress::lines {path} {
    set channel [open $path r]
    set text [string tolower [read $channel]]
    close $channel
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} { error "$path: a continuation line opens the file" }
            lset out end "[lindex $out end] [string range $line 1 end]"
            continue
        }
        lappend out $line
    }
    return $out
}

# Subcircuits of some files: name -> {ports body}
proc stress::subcircuits {paths} {
    set cells [dict create]
    foreach path $paths {
        set current {}
        foreach line [lines $path] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    if {$current ne {}} { error "$path: .subckt $current has no .ends" }
                    set current [lindex $words 1]
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0} break
                        lappend ports $word
                    }
                    dict set cells $current [list $ports {}]
                }
                .ends {
                    if {$current eq {}} { error "$path: .ends outside a subcircuit" }
                    set current {}
                }
                default {
                    if {$current eq {}} continue
                    set entry [dict get $cells $current]
                    lset entry 1 [concat [lindex $entry 1] [list $words]]
                    dict set cells $current $entry
                }
            }
        }
        if {$current ne {}} { error "$path: .subckt $current has no .ends" }
    }
    return $cells
}

proc stress::is_mosfet {model} {
    regexp {^sky130_fd_pr__[np]fet_} $model
}

# Kit devices that are not MOSFETs and take no part in the figure
proc stress::is_passive {model} {
    regexp {^sky130_fd_pr__(res_|cap_)} $model
}

# MOSFETs under an instance: {path drain gate source} each, nodes as ngspice names them
proc stress::expand {cells cell prefix nodes} {
    if {![dict exists $cells $cell]} { error "no subcircuit $cell" }
    lassign [dict get $cells $cell] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "$prefix: $cell has [llength $ports] ports, the instance gives [llength $nodes] nodes"
    }
    set map [dict create]
    foreach port $ports node $nodes { dict set map $port $node }
    set out {}
    foreach words $body {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} continue
        set fields {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend fields $word
        }
        if {[llength $fields] < 2} { error "$cell: unparsable instance '[join $words]'" }
        set model [lindex $fields end]
        set local {}
        foreach node [lrange $fields 0 end-1] {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend local 0
            } else {
                lappend local $prefix$node
            }
        }
        if {[is_mosfet $model]} {
            if {[llength $local] != 4} { error "$cell: MOSFET $name has [llength $local] nodes" }
            lappend out [list $prefix$name {*}[lrange $local 0 2]]
        } elseif {[dict exists $cells $model]} {
            lappend out {*}[expand $cells $model $prefix$name. $local]
        } elseif {![is_passive $model]} {
            error "$cell: $name is a $model, neither a kit device nor a subcircuit here"
        }
    }
    return $out
}

# Distinct node pairs over every device: {a b} -> device names; a pair with one node twice
# (a shorted dummy) carries no voltage
proc stress::pairs {devices} {
    set out [dict create]
    foreach device $devices {
        lassign $device name drain gate source
        foreach {a b} [list $gate $source $gate $drain $drain $source] {
            if {$a eq $b} continue
            set key [lsort [list $a $b]]
            dict lappend out $key $name
        }
    }
    return $out
}

proc stress::voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

# ngspice control lines: one 'pair K MAX TIME' line a pair, on the current plot
proc stress::control {pairs} {
    set out {}
    set index 0
    dict for {key names} $pairs {
        lassign $key a b
        lappend out "let across = abs([voltage $a] - [voltage $b])" \
            "let peak = vecmax(across)" \
            "let instant = vecmax(time*(across ge peak))" \
            "echo \"pair $index \$&peak \$&instant\""
        incr index
    }
    return $out
}

proc stress::save_line {pairs} {
    set nodes {}
    dict for {key names} $pairs {
        foreach node $key {
            if {$node ne "0"} { lappend nodes "v($node)" }
        }
    }
    return "save [lsort -unique [concat $nodes [list v(xdut.xbody.xbias.degen)]]]"
}

# ngspice control lines that print v(degen) at the run's end, in mV
proc stress::degen_probe {} {
    return [list "let degen_wave = v(xdut.xbody.xbias.degen)" \
        "let degen_end_mv = 1000*degen_wave\[length(degen_wave) - 1\]" \
        "echo \"degen_end_mv = \$&degen_end_mv\""]
}

# v(degen) at a run's end from its log, in mV; one finite number or an error
proc stress::degen_end {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^degen_end_mv = (.*)$} $text]
    if {[llength $found] != 2} {
        error "$log: [expr {[llength $found] / 2}] degen_end_mv lines, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$log: unparsable degen_end_mv '$value'"
    }
    return $value
}

# The worst pair of a run's log: {volts instant devices a b}; every pair must have printed
proc stress::worst {log pairs} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set keys [dict keys $pairs]
    set seen [dict create]
    set best {}
    foreach {line index peak instant} [regexp -all -inline -line \
            {^pair (\d+) (\S+) (\S+)$} $text] {
        # a finite number each; Tcl takes nan and inf as doubles
        set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
        if {![regexp $number $peak] || ![regexp $number $instant]} {
            error "$log: unparsable '$line'"
        }
        if {$index >= [llength $keys] || [dict exists $seen $index]} {
            error "$log: pair $index out of place"
        }
        dict set seen $index 1
        if {$best eq {} || $peak > [lindex $best 0]} {
            set key [lindex $keys $index]
            set best [list $peak $instant [dict get $pairs $key] {*}$key]
        }
    }
    if {[dict size $seen] != [llength $keys]} {
        error "$log: [dict size $seen] of [llength $keys] pairs printed"
    }
    return $best
}

proc stress::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set: run through signoff"
    }
    return $::env($name)
}

proc stress::ngspice {folder name lines} {
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts $channel "* $name, written by tools/stress.tcl"
    puts $channel [join $lines \n]
    puts $channel ".end"
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice $name failed (see $log): [lindex [split $message \n] 0]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{^Error\M} {^Fatal\M} {doAnalyses: } {no such vector} {timestep too small}} {
        if {[regexp -line -nocase $pattern $text match]} {
            error "ngspice $name: '$match' in $log"
        }
    }
    return $log
}

proc stress::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set netlist [environment SIGNOFF_NETLIST]
    set header [environment SIGNOFF_HEADER]
    set deck [file join $root benches stress.sp]

    # the bench's own instance of the top
    set dut {}
    foreach words [lmap line [lines $deck] {regexp -all -inline {\S+} $line}] {
        if {[lindex $words 0] eq "xdut"} { set dut $words }
    }
    if {$dut eq {} || [lindex $dut end] ne "lasmira"} {
        error "benches/stress.sp: no xdut line of lasmira"
    }
    set cells [subcircuits [list $netlist [file join $root spice lasmira.sp]]]
    set devices [expand $cells lasmira xdut. [lrange $dut 1 end-1]]
    set pairs [pairs $devices]
    puts "devices = [llength $devices]"
    puts "node_pairs = [dict size $pairs]"

    set probe [concat [list .control run] [control $pairs] [degen_probe] [list .endc]]
    set worst {}
    set runs {hl lp off ramp}
    foreach run $runs {
        set flags [lmap each $runs {expr {$each eq $run ? "run_$each=1" : "run_$each=0"}}]
        set log [ngspice $folder stress_$run [concat [list ".include $header" \
            ".include $netlist" ".param [join $flags]" ".include $deck" \
            ".[save_line $pairs]"] $probe]]
        set degen [degen_end $log]
        puts "degen_end_${run}_mv = $degen"
        # a dead bias would pass, every device off; power-down parks the core
        if {$run ne "off" && $degen < 10} {
            error "stress_$run: the core is not running at the run's end, v(degen) $degen mV"
        }
        lassign [worst $log $pairs] peak instant names a b
        set excess [expr {1000 * ($peak - $vdd)}]
        puts [format "%s: %.4g V, %.4g mV over the supply at %.4g ns, %s to %s, %s" $run $peak \
            $excess [expr {$instant * 1e9}] $a $b [join $names " "]]
        puts "excess_${run}_mv = [format %.6g $excess]"
        if {$worst eq {} || $excess > $worst} { set worst $excess }
    }
    puts "stress_excess_mv = [format %.6g $worst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch stress::main message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
