#!/usr/bin/env tclsh
# Logic testbench in Verilator and reset test in Icarus, both around the holdsense model

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build build/logic
file mkdir $build

set sources {model/holdsense.sv rtl/hs_wake_seq.sv}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs a command with its output in a log, and stops on a non-zero exit.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} result options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "NONE"} {
            puts stderr [exec tail -n 30 $log]
            fail "[lindex $args 0] failed, see $log"
        }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name log} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        fail "no $name in $log"
    }
    return $value
}

# self-checking testbench
file delete -force $build/verilator
run $build/verilator_build.log verilator --binary --timing -j 2 -Wno-ZERODLY \
    --top-module hs_logic_tb -Mdir $build/verilator {*}$sources tb/hs_logic_tb.sv
set text [run $build/logic_tb.log $build/verilator/Vhs_logic_tb]
foreach line [split $text \n] {
    if {[string match "FAIL*" $line]} {
        puts $line
    }
}
set failures [figure $text failures $build/logic_tb.log]

# reset test
run $build/reset_build.log iverilog -g2012 -o $build/reset.vvp -s hs_reset_tb \
    {*}$sources tb/hs_reset_tb.sv
set text [run $build/reset_tb.log vvp -n $build/reset.vvp]
set unknowns [figure $text reset_unknowns $build/reset_tb.log]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
