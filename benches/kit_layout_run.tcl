# Runs a testbench deck with the kit's standard cells as extracted from the kit's layout, with
# their junction areas and wiring (build/kit_cells, make kitcells), in place of the kit's SPICE
# netlists, which carry neither. signoff runs it as a bench command at each corner:
#
#   tclsh benches/kit_layout_run.tcl DECK [PARAMETERS]
#
# It takes the cells from $SIGNOFF_NETLIST less every kit cell, the models and corner from
# $SIGNOFF_HEADER, and writes and runs run.sp in $SIGNOFF_DIR, printing ngspice's output. PARAMETERS
# is a file of lines "CORNER NAME VALUE"; those of $SIGNOFF_CORNER become .param lines after the
# deck. Any kit cell that the run would take from elsewhere than the extraction stops it, as does
# any ngspice failure (non-zero exit).

proc fail {message} {
    puts stderr "kit_layout_run: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} handle]} { fail "can't read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[llength $argv] < 1 || [llength $argv] > 2} { fail "usage: tclsh benches/kit_layout_run.tcl DECK \[PARAMETERS\]" }
foreach variable {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($variable)]} { fail "$variable is not set: signoff runs this as a bench command" }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set kit_file $root/build/kit_cells/sky130_fd_sc_hd.spice
set kit_pattern {sky130_fd_sc_hd__[A-Za-z0-9_]+}

# the extracted kit cells
set extracted {}
foreach {- name} [regexp -all -inline -line -nocase "^\\.subckt\\s+($kit_pattern)" [read_text $kit_file]] {
    lappend extracted [string tolower $name]
}
if {[llength $extracted] == 0} { fail "$kit_file defines no kit cell (run make kitcells)" }

# the bench's cells, less the kit's netlists of kit cells
set kept {}
set skipping 0
foreach line [split [string map {"\n+" " "} [read_text $::env(SIGNOFF_NETLIST)]] \n] {
    if {[regexp -nocase "^\\.subckt\\s+$kit_pattern\\M" $line]} {
        set skipping 1
    }
    if {!$skipping} { lappend kept $line }
    if {$skipping && [regexp -nocase {^\.ends\M} $line]} { set skipping 0 }
}
set cells [join $kept \n]
write_text $folder/cells_kit_layout.spice "$cells\n"

# the deck with the project's root put in, its title and .end taken out; its includes are read
# only to find the kit cells that they name
set deck [string map [list {${ROOT}} $root {$ROOT} $root] [read_text $root/[lindex $argv 0]]]
set lines [split $deck \n]
set title [lindex $lines 0]
set body {}
foreach line [lrange $lines 1 end] {
    if {![regexp -nocase {^\s*\.end\s*$} $line]} { lappend body $line }
}
set named [regexp -all -inline -nocase $kit_pattern $cells]
foreach {- path} [regexp -all -inline -line -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $deck] {
    lappend named {*}[regexp -all -inline -nocase $kit_pattern [read_text $path]]
}
lappend named {*}[regexp -all -inline -nocase $kit_pattern $deck]
foreach name [lsort -unique [string tolower $named]] {
    if {$name ni $extracted} { fail "$name is not in $kit_file (run make kitcells)" }
}

# the corner's parameters
set parameters {}
if {[llength $argv] == 2} {
    foreach line [split [read_text $root/[lindex $argv 1]] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {[llength $line] != 3} { fail "[lindex $argv 1]: not CORNER NAME VALUE: $line" }
        lassign $line corner name value
        if {$corner eq $::env(SIGNOFF_CORNER)} { lappend parameters ".param $name=$value" }
    }
}

write_text $folder/run.sp [join [list \
    "$title (kit cells from their layout, $::env(SIGNOFF_CORNER))" \
    ".include \"$::env(SIGNOFF_HEADER)\"" \
    ".include \"$kit_file\"" \
    ".include \"$folder/cells_kit_layout.spice\"" \
    {*}$body {*}$parameters ".end" ""] \n]

# ngspice's output, line by line as it comes, for signoff to read
cd $folder
if {[catch {exec stdbuf -oL ngspice -b run.sp | tee run.log >@stdout 2>@1} message]} {
    fail "ngspice failed: [lindex [split $message \n] end]"
}
