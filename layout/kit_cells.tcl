# The kit's standard cells that holdsense and its testbenches use, extracted from the kit's own
# layout with their junction areas and wiring capacitance; run by Magic from build/kit_cells.
#
# The kit's SPICE netlists of these cells carry neither (no ad, as, pd or ps, and no wiring), and
# in a scratch deck at tt_025C_1v80 took 17 to 27 % less delay than these extractions (design
# notes, the kit's cells with junction areas). Each subcircuit keeps the kit
# netlist's name and port order, and must hold the same devices of the same total width as the kit
# netlist, or the script stops with an error and writes nothing.

set root [file normalize ../..]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set output sky130_fd_sc_hd.spice

proc fail {message} {
    puts stderr "kit_cells: $message"
    file delete -force $::output
    exit 1
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# the cells that the project's netlists and testbenches name
set names {}
foreach path [concat [glob -nocomplain $root/build/xschem/*.spice] [glob -nocomplain $root/netlist/*.spice] \
                  [glob -nocomplain $root/benches/*.sp] [glob -nocomplain $root/benches/*.spice]] {
    foreach name [regexp -all -inline -nocase {sky130_fd_sc_hd__[a-z0-9_]+} [read_text $path]] {
        lappend names [string tolower $name]
    }
}
set names [lsort -unique $names]
if {[llength $names] == 0} { fail "no kit cell named in build/xschem, netlist or benches (run make netlist first)" }

# the kit netlist's subcircuits by name: ports and body
proc subcircuits {text} {
    set found [dict create]
    set name ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            dict set found $name [list [string trim $ports] {}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne ""} {
            dict set found $name [list [lindex [dict get $found $name] 0] "[lindex [dict get $found $name] 1]$line\n"]
        }
    }
    return $found
}
set kit_cells [subcircuits [read_text $kit/spice/sky130_fd_sc_hd.spice]]

# for each device model of a body, the count and total width
proc devices {body} {
    set found [dict create]
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*x\S+\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s.*\mw\s*=\s*([0-9.e+-]+)(u?)} $line -> model width unit]} {
            continue
        }
        if {$unit eq "u"} { set width [expr {$width * 1e-6}] }
        if {[dict exists $found $model]} {
            lassign [dict get $found $model] count total
        } else {
            lassign {0 0.0} count total
        }
        dict set found $model [list [expr {$count + 1}] [expr {$total + $width}]]
    }
    return $found
}

drc off
path search [concat $kit/mag [path search]]
extract path [pwd]
ext2spice lvs
ext2spice cthresh 0

set handle [open $output w]
puts $handle "* The kit's standard cells as extracted by Magic from the kit's layout, with junction areas and"
puts $handle "* wiring capacitance; written by layout/kit_cells.tcl (make kitcells). Generated: do not edit."
foreach name $names {
    if {![dict exists $kit_cells $name]} { fail "the kit's netlist has no subcircuit $name" }
    lassign [dict get $kit_cells $name] kit_ports kit_body
    load $name
    select top cell
    extract all
    ext2spice -o $name.spice
    set extracted [subcircuits [read_text $name.spice]]
    if {![dict exists $extracted $name]} { fail "Magic wrote no subcircuit $name" }
    lassign [dict get $extracted $name] ports body
    if {[lsort $ports] ne [lsort $kit_ports]} {
        fail "$name: extracted ports {$ports} are not the kit netlist's {$kit_ports}"
    }
    set ours [devices $body]
    set theirs [devices $kit_body]
    if {[lsort [dict keys $ours]] ne [lsort [dict keys $theirs]]} {
        fail "$name: extracted device models [dict keys $ours] are not the kit netlist's [dict keys $theirs]"
    }
    dict for {model entry} $theirs {
        lassign $entry count width
        lassign [dict get $ours $model] our_count our_width
        if {$our_count != $count || abs($our_width - $width) > 1e-9} {
            fail "$name: $our_count $model of [format %.3f $our_width] um extracted against $count of [format %.3f $width] um in the kit netlist"
        }
    }
    if {![regexp {\mad=} $body]} { fail "$name: the extraction gives no junction areas" }
    # the kit netlist's port order, which the instances follow
    puts $handle "\n.subckt $name $kit_ports\n$body.ends"
}
close $handle
puts "kit_cells: [llength $names] cells extracted into build/kit_cells/$output"
quit -noprompt
