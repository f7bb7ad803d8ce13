#!/usr/bin/env tclsh
# hs_wake_seq through the stock OpenROAD flow, printing violations and slack as name = number

set root [file normalize [file join [file dirname [info script]] ..]]
set work $root/build/flow
set design sky130hd/hs_wake_seq/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Metrics are flat JSON objects of numbers, so one pattern a key is enough.
proc metric {path key} {
    set pattern "\"[string map {: \\: _ _} $key]\"\\s*:\\s*(-?\[0-9.eE+-\]+)\\s*\[,\}\]"
    if {![regexp $pattern [read_text $path] -> value] || ![string is double -strict $value]} {
        fail "no number for $key in $path"
    }
    return $value
}

# run the flow
# Everything is rebuilt, so a result can't outlive the RTL or the constraints it came from. The
# thread count is fixed because the routed netlist is compared with the committed one.
file delete -force $work
file mkdir $work
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
        NUM_CORES=2 >& $work/flow.log}]} {
    fail "the flow stopped, see build/flow/flow.log"
}

# powered netlist and its kit cells
set results $work/results/$design
set script [open $work/powered.tcl w]
puts $script "read_db $results/6_final.odb"
puts $script "write_verilog -include_pwr_gnd $work/hs_wake_seq_powered.v"
close $script
if {[catch {exec openroad -no_init -exit $work/powered.tcl >& $work/powered.log}]} {
    fail "openroad wrote no powered netlist, see build/flow/powered.log"
}
if {[catch {exec python3 $root/flow/cells_netlist.py $work/hs_wake_seq_powered.v \
        $work/hs_wake_seq_cells.spice 2>@ stderr}]} {
    fail "no SPICE netlist of the sequencer"
}
if {[read_text $work/hs_wake_seq_cells.spice] ne [read_text $root/netlist/hs_wake_seq_cells.spice]} {
    fail "netlist/hs_wake_seq_cells.spice differs from the routed sequencer (build/flow/hs_wake_seq_cells.spice)"
}

# figures
set logs $work/logs/$design
set reports $work/reports/$design
foreach report {5_route_drc.rpt drt_antennas.log 6_finish.rpt} {
    read_text $reports/$report
}
set drc [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antennas [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
set setup [metric $logs/6_report.json finish__timing__setup__ws]
set hold [metric $logs/6_report.json finish__timing__hold__ws]

puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "violations = [expr {$drc + $antennas}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
