# hs_slice: column 0 of one bit (16 cells and the precharge), the four column pass pairs, the
# sense amplifier and the write driver. Writes build/layout/hs_slice.gds; run from build/layout.

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/hs_cell.tcl
source $here/periphery.tcl

draw_hs_cell
load hs_slice
set h $cell_height
set w $cell_width
set rows 16

# column of cells, mirrored in pairs
for {set k 0} {$k < $rows} {incr k} {
    box values 0 0 0 0
    if {$k % 2 == 0} {
        set instance [getcell hs_cell 0 child 0 0 parent 0um [expr {$k * $h}]um]
        set wl_y($k) [expr {$k * $h + 0.435}]
    } else {
        set instance [getcell hs_cell v child 0 0 parent 0um [expr {($k + 1) * $h}]um]
        set wl_y($k) [expr {($k + 1) * $h - 0.435}]
    }
    select cell $instance
    identify xc$k
    select clear
}
set top [expr {$rows * $h}]

# supply straps of the column on metal2
set x_vdd 2.0
set x_vss 3.0
vwire m2 $x_vdd 0 $top 0.3
vwire m2 $x_vss -0.5 $top 0.3
for {set k 0} {$k <= $rows} {incr k 2} {
    via1 $x_vss [expr {$k * $h}]
    if {$k < $rows} {via1 $x_vdd [expr {($k + 1) * $h}]}
}

# bitlines down to the periphery
set x_bl 0.555
set x_blb [expr {$w - 0.555}]
vwire m2 $x_bl -0.5 0 0.2
vwire m2 $x_blb -0.5 0 0.2
set drops [list [list BL0 $x_bl -0.5 drop] [list BLB0 $x_blb -0.5 drop] [list VSS $x_vss -0.5 drop]]

# periphery rows, top to bottom: precharge, read pass pairs, write pass pairs, amplifier and
# write driver PMOS, amplifier and write driver NMOS
set precharge {
    {fe_m1 pfet_01v8 1.0 0.15 BL0 PRE_N VDDP}
    {fe_m2 pfet_01v8 1.0 0.15 VDDP PRE_N BLB0}
    {fe_m3 pfet_01v8 0.42 0.15 BL0 PRE_N BLB0}
    {fe_m4 pfet_01v8 0.42 1.0 BL0 HOLD_N VDDP}
    {fe_m5 pfet_01v8 0.42 1.0 VDDP HOLD_N BLB0}
    {fe_m6a pfet_01v8 2.0 0.15 BL0 BLB0 VDDP}
    {fe_m6b pfet_01v8 2.0 0.15 VDDP BLB0 BL0}
    {fe_m7a pfet_01v8 2.0 0.15 BLB0 BL0 VDDP}
    {fe_m7b pfet_01v8 2.0 0.15 VDDP BL0 BLB0}
}
set read_pass {}
set write_pass {}
for {set c 0} {$c < 4} {incr c} {
    lappend read_pass [list mux${c}_m1 pfet_01v8 0.84 0.15 BL$c RSEL_N$c RDL]
    lappend read_pass [list mux${c}_m2 pfet_01v8 0.84 0.15 RDLB RSEL_N$c BLB$c]
    lappend write_pass [list mux${c}_m3 nfet_01v8 1.0 0.15 BL$c WSEL$c WDL]
    lappend write_pass [list mux${c}_m4 nfet_01v8 1.0 0.15 WDLB WSEL$c BLB$c]
}

# Latch pairs ABBA with a dummy at each end. The isolation pair sits ABBA around the load pair in
# the same row, so the two pairs share one centroid (RV-20).
set pmos {
    {sa_md1 pfet_01v8 0.5 0.5 VDDP VDDP VDDP}
    {sa_mi1a pfet_01v8 1.0 0.25 RDL ISO SL}
    {sa_m1a pfet_01v8 0.5 0.5 SL SLB VDDP}
    {sa_m2a pfet_01v8 0.5 0.5 VDDP SL SLB}
    {sa_mi2a pfet_01v8 1.0 0.25 SLB ISO RDLB}
    {sa_mi2b pfet_01v8 1.0 0.25 RDLB ISO SLB}
    {sa_m2b pfet_01v8 0.5 0.5 SLB SL VDDP}
    {sa_m1b pfet_01v8 0.5 0.5 VDDP SLB SL}
    {sa_mi1b pfet_01v8 1.0 0.25 SL ISO RDL}
    {sa_md2 pfet_01v8 0.5 0.5 VDDP VDDP VDDP}
    {sa_m9 pfet_01v8 2.0 0.15 SOB SL VDDP}
    {sa_m7 pfet_01v8 2.0 0.15 VDDP SLB SO}
    {sa_mi3 pfet_01v8 0.84 0.15 ISO_N SAE VDDP}
    {sa_mi5 pfet_01v8 3 0.15 VDDP ISO_N ISO}
    {sa_mr1 pfet_01v8 0.84 0.15 SL PRE_N VDDP}
    {sa_m11 pfet_01v8 0.84 0.15 VDDP PRE_N RDL}
    {sa_m6 pfet_01v8 0.42 0.3 RDL SAE RDLB}
    {sa_m12 pfet_01v8 0.84 0.15 RDLB PRE_N VDDP}
    {sa_mr2 pfet_01v8 0.84 0.15 VDDP PRE_N SLB}
    {spacer 1.5}
    {wd_m1 pfet_01v8 0.84 0.15 DN D VDDP}
    {wd_m7 pfet_01v8 1.0 0.15 WDL WDEN VDDP}
    {wd_m9 pfet_01v8 1.0 0.15 VDDP DN WDL}
    {wd_m8 pfet_01v8 1.0 0.15 WDLB WDEN VDDP}
    {wd_m10 pfet_01v8 1.0 0.15 VDDP D WDLB}
}
set nmos {
    {sa_md3 nfet_01v8 1.0 0.3 VSS VSS VSS}
    {sa_m3a nfet_01v8 4 0.15 SL SLB TAIL}
    {sa_m4a nfet_01v8 4 0.15 TAIL SL SLB}
    {sa_m4b nfet_01v8 4 0.15 SLB SL TAIL}
    {sa_m3b nfet_01v8 4 0.15 TAIL SLB SL}
    {sa_md4 nfet_01v8 1.0 0.3 VSS VSS VSS}
    {sa_m5 nfet_01v8 2.0 0.15 TAIL SAE VSS}
    {sa_m10 nfet_01v8 0.84 0.15 SOB SL VSS}
    {sa_m8 nfet_01v8 0.84 0.15 VSS SLB SO}
    {sa_mi4 nfet_01v8 1.68 0.15 ISO_N SAE VSS}
    {sa_mi6 nfet_01v8 0.84 0.15 VSS ISO_N ISO}
    {spacer 1.5}
    {wd_m2 nfet_01v8 0.42 0.15 DN D VSS}
    {wd_m3 nfet_01v8 2.0 0.15 WDL WDEN NL}
    {wd_m4 nfet_01v8 2.0 0.15 NL DN VSS}
    {wd_m5 nfet_01v8 2.0 0.15 WDLB WDEN NLB}
    {wd_m6 nfet_01v8 2.0 0.15 NLB D VSS}
}

set x0 1.0
set y [expr {-1.2}]
set spans [dict create]
set pending $drops
set groups {}
set right 0
# RDLB takes the track nearer the read pass pairs, which evens out the two data lines' stubs.
# BLB0 takes the track nearer the precharge row, whose five stubs on each line then balance the
# four of the other channels, where BL0 is nearer.
foreach row [list $precharge $read_pass $write_pass $pmos $nmos] swap {0 1 0 0 0} swap_bitlines {1 0 0 0 0} {
    # source and drain tracks of this row, then the row itself
    set sd {}
    set wmax 0
    foreach entry $row {
        lassign $entry name model wd l left gate rt
        if {$name eq "spacer"} continue
        lappend sd [list $left 0 0 up] [list $rt 0 0 up]
        set wmax [expr {max($wmax, $wd)}]
    }
    set tracks [assign_tracks [concat $sd $pending] $y 1 $swap $swap_bitlines]
    set ylow [tcl::mathfunc::min {*}[dict values $tracks]]
    set yrow [expr {$ylow - 0.6 - $wmax / 2.0}]
    lassign [place_row $row $x0 $yrow] stubs x1 ytop ytap
    set right [expr {max($right, $x1)}]
    set up {}
    set down {}
    foreach stub $stubs {
        if {[lindex $stub 3] eq "up"} {lappend up $stub} else {lappend down $stub}
    }
    set spans [draw_stubs [concat $up $pending] $tracks $spans]
    lappend groups $tracks

    # gate and tap tracks below the row
    set tracks [assign_tracks $down [expr {$ytap - 0.6}]]
    set spans [draw_stubs $down $tracks $spans]
    lappend groups $tracks
    set y [expr {[tcl::mathfunc::min {*}[dict values $tracks]] - $track_pitch - 0.3}]
    set pending {}
}
set bottom [expr {$y - 0.5}]
foreach tracks $groups {
    dict for {net yt} $tracks {
        if {![dict exists $spans "$net $yt"]} {dict set spans "$net $yt" {}}
    }
}

# nets on more than one track, and every port, get a metal3 vertical right of the rows
set ports {BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
    WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN D SO SOB VDDP VSS}
set track_ys [dict create]
dict for {key xs} $spans {
    lassign $key net yt
    dict lappend track_ys $net $yt
}
# The verticals of the data lines, the latch's nodes, the isolation gate and the amplifier's outputs
# sit over the amplifier's ABBA rows and the other columns' bitlines
# leave on the left, which keeps their tracks short. The isolation gate's vertical keeps two free
# pitches from RDLB, since its edge couples into SLB more than into SL; with one, the offset
# with no mismatch sat 2.2 to 2.7 mV lower at every corner.
set vertical [dict create]
proc clear_of_stubs {net x} {
    global spans
    dict for {key xs} $spans {
        if {[lindex $key 0] ne $net} continue
        foreach xs1 $xs {
            if {abs($xs1 - $x) < 0.45} {return 0}
        }
    }
    return 1
}
set x 4.5
foreach net {RDL SL SLB RDLB - - ISO ISO_N SO SOB SAE} {
    if {$net eq "-"} {
        set x [expr {$x + $vertical_pitch}]
        continue
    }
    while {![clear_of_stubs $net $x]} {set x [expr {$x + 0.05}]}
    dict set vertical $net $x
    set x [expr {$x + $vertical_pitch}]
}
set x [expr {$right + 1.2}]
set x_left -0.6
# A bitline pair's two lines must not run side by side down the periphery, or a written bitline
# couples into the unwritten one (DR-5): BL0's vertical leaves on the left with the other columns'
# bitlines and BLB0's on the right, so neither crosses the other's tracks, and on the left each
# pair leaves a free pitch between its two lines.
foreach net [lsort -command by_rank [dict keys $track_ys]] {
    if {[dict exists $vertical $net]} continue
    if {[regexp {^BLB?[0123]$} $net]} {
        if {[regexp {^BLB} $net] || [regexp {^BL[01]$} $net]} {set x_left [expr {$x_left - $vertical_pitch}]}
        dict set vertical $net $x_left
        set x_left [expr {$x_left - $vertical_pitch}]
    } elseif {[llength [dict get $track_ys $net]] > 1 || [lsearch -exact $ports $net] >= 0} {
        dict set vertical $net $x
        set x [expr {$x + $vertical_pitch}]
    }
}

# the data lines' tracks span the same x in every channel, so RDL and RDLB see the same wire
dict for {key xs} $spans {
    lassign $key net yt
    if {[dict exists $vertical $net]} {lappend xs [dict get $vertical $net]}
    dict set spans $key $xs
}
foreach pair {{RDL RDLB} {SL SLB} {BL0 BLB0}} {
    lassign $pair a b
    foreach ya [dict get $track_ys $a] yb [dict get $track_ys $b] {
        set xs [concat [dict get $spans "$a $ya"] [dict get $spans "$b $yb"]]
        dict set spans "$a $ya" $xs
        dict set spans "$b $yb" $xs
    }
}

# the supply tracks beside the data lines run their whole length
foreach tracks $groups {
    if {![dict exists $tracks RDL]} continue
    set data [dict get $spans "RDL [dict get $tracks RDL]"]
    foreach shield {VDDP VSS} {
        set key "$shield [dict get $tracks $shield]"
        dict set spans $key [concat [dict get $spans $key] $data]
    }
}

# VSS shields of column 0's bitlines
# The shield tracks on either side of BL0 and BLB0 and between them run over the pair's span and
# meet three metal3 verticals, beside and between the pair's own, so the two lines see the same
# neighbours on every layer and couple little into each other (DR-5). The verticals tie to VSS at
# the top channel's VSS track.
set x_bl0 [dict get $vertical BL0]
set x_blb0 [dict get $vertical BLB0]
set shield_xs [list [expr {$x_bl0 + $vertical_pitch}] [expr {$x_bl0 - $vertical_pitch}] [expr {$x_blb0 - $vertical_pitch}]]
set x_far [tcl::mathfunc::min {*}$shield_xs]
set x_reach 0
dict for {key xs} $spans {
    if {[regexp {^BLB?0 } $key]} {set x_reach [expr {max($x_reach, [tcl::mathfunc::max {*}$xs])}]}
}
foreach ys $shield_tracks {
    hwire m2 $x_far $x_reach $ys 0.2
    foreach xv $shield_xs {via2 $xv $ys}
}
set vss_top [dict get [lindex $groups 0] VSS]
dict lappend spans "VSS $vss_top" $x_far
foreach xv $shield_xs {
    via2 $xv $vss_top
    vwire m3 $xv $vss_top [tcl::mathfunc::min {*}$shield_tracks] 0.3
}

# tracks on metal2
dict for {key xs} $spans {
    lassign $key net yt
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt 0.2
}

# verticals on metal3; a port's vertical runs down to the bottom edge
set pin_at [dict create]
dict for {net xv} $vertical {
    set ys [dict get $track_ys $net]
    foreach yt $ys {via2 $xv $yt}
    set ylow [tcl::mathfunc::min {*}$ys]
    set yhigh [tcl::mathfunc::max {*}$ys]
    if {$xv < 0} {
        vwire m3 $xv $ylow $yhigh 0.3
        dict set pin_at $net [list m3 [expr {$xv - 0.15}] [expr {$yhigh - 0.15}] [expr {$xv + 0.15}] [expr {$yhigh + 0.15}]]
        continue
    }
    if {[lsearch -exact $ports $net] >= 0} {set ylow $bottom}
    vwire m3 $xv $ylow $yhigh 0.3
    dict set pin_at $net [list m3 [expr {$xv - 0.15}] [expr {$bottom - 0.15}] [expr {$xv + 0.15}] [expr {$bottom + 0.35}]]
}

# internal net names
foreach net {BL0 BLB0 RDL RDLB SL SLB ISO ISO_N WDL WDLB TAIL DN NL NLB} {
    set yt [lindex [dict get $track_ys $net] 0]
    set xs [dict get $spans "$net $yt"]
    set xl [tcl::mathfunc::min {*}$xs]
    box values [expr {$xl - 0.05}]um [expr {$yt - 0.05}]um [expr {$xl + 0.05}]um [expr {$yt + 0.05}]um
    label $net FreeSans 0.1um 0 0 0 c m2
}

# ports in the order of the schematic
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    global index
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port class inout
    port use signal
}
foreach net {BL1 BLB1 BL2 BLB2 BL3 BLB3} {
    port_label $net {*}[dict get $pin_at $net]
    incr index
}
for {set k 0} {$k < $rows} {incr k} {
    set y1 [expr {$wl_y($k) - 0.115}]
    set y2 [expr {$wl_y($k) + 0.115}]
    port_label WL$k m1 0 $y1 0.2 $y2
    port_label WL$k m1 [expr {$w - 0.2}] $y1 $w $y2
    incr index
}
foreach net {PRE_N HOLD_N RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SAE WDEN D SO SOB VDDP} {
    port_label $net {*}[dict get $pin_at $net]
    incr index
}
port_label VDD m2 [expr {$x_vdd - 0.15}] [expr {$top - 0.4}] [expr {$x_vdd + 0.15}] $top
incr index
port_label VSS {*}[dict get $pin_at VSS]

select top cell
file mkdir $here/../build/layout
gds write $here/../build/layout/hs_slice.gds
quit -noprompt
