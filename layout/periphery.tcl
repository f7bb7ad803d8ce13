# Periphery rows: kit devices in rows, joined on metal2 tracks in the channels between rows and
# on metal3 verticals between channels. Every source and drain contact rises on metal1 to a
# track of the channel above its row, and every gate and row tap drops to a track of the channel
# below, so the two kinds of metal1 stub never share a channel.

set track_pitch 0.56
set shield_tracks {}
set vertical_pitch 0.8
set device_gap 0.4

# device list entry: name model w l left gate right
proc device_extent {model w l} {
    set dx [expr {$l + 0.29}]
    return [list $dx [expr {$dx / 2.0 + 0.145}]]
}

proc gate_reach {model w} {
    if {[string match *pfet* $model]} {return [expr {$w / 2.0 + 0.32}]}
    return [expr {$w / 2.0 + 0.275}]
}

# Place one row centred on y from x0, paint its body tap and well, and return its stubs: each is
# net x y direction, where direction up goes to the channel above and down to the channel below.
proc place_row {devices x0 y} {
    global device_gap
    set stubs {}
    set x $x0
    set wmax 0
    set reach 0
    foreach entry $devices {
        lassign $entry name model w l left gate right
        if {$name eq "spacer"} {
            set x [expr {$x + $model}]
            continue
        }
        lassign [device_extent $model $w $l] dx half
        set xc [expr {$x + $half}]
        device $name sky130_fd_pr__$model $w $l $xc $y 0 topc 0 botc 1
        lappend stubs [list $left [expr {$xc - $dx / 2.0}] $y up]
        lappend stubs [list $right [expr {$xc + $dx / 2.0}] $y up]
        set yg [expr {$y - [gate_reach $model $w]}]
        lappend stubs [list $gate $xc $yg down]
        set wmax [expr {max($wmax, $w)}]
        set reach [expr {max($reach, [gate_reach $model $w])}]
        set x [expr {$x + 2 * $half + $device_gap}]
    }
    set x1 [expr {$x - $device_gap}]

    # body tap below the gate contacts, joined at its left end
    set ytap [expr {$y - $reach - 0.6}]
    set xtap [expr {$x0 - 0.6}]
    set length [expr {$x1 - $xtap + 0.2}]
    set xmid [expr {($xtap - 0.2 + $x1) / 2.0}]
    if {[string match pfet* $model]} {
        ntap $xmid $ytap $length
        rect nwell [expr {$xtap - 0.5}] [expr {$ytap - 0.4}] [expr {$x1 + 0.5}] [expr {$y + $wmax / 2.0 + 0.5}]
        set body VDDP
    } else {
        ptap $xmid $ytap $length
        set body VSS
    }
    mcon $xtap $ytap
    lappend stubs [list $body $xtap $ytap down]
    return [list $stubs $x1 [expr {$y + $wmax / 2.0}] $ytap]
}

# net order across a channel, top to bottom, and of the verticals, left to right
# Each latch node sits between its data line and the other node, and the isolation gate far from
# them, so an edge at the decision couples into both nodes alike.
set net_order {BL0 BLB0 VDDP RDL SL SLB RDLB VSS PRE_N HOLD_N BL1 BLB1 BL2 BLB2 BL3 BLB3
    RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3 WSEL0 WSEL1 WSEL2 WSEL3 SO SOB TAIL WDL WDLB DN NL NLB D WDEN SAE
    ISO ISO_N}

proc net_rank {net} {
    global net_order
    return [lsearch -exact $net_order $net]
}

proc by_rank {a b} {
    return [expr {[net_rank $a] - [net_rank $b]}]
}

# Give the stubs of one group their tracks from ytop downwards; return track y by net. Source and
# drain groups take the reverse order, so the data lines sit near the rows and the two groups of
# a channel meet on control lines.
proc assign_tracks {stubs ytop {reverse 0} {swap 0} {swap_bitlines 0}} {
    global track_pitch
    set nets {}
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    # the data lines get a supply track on either side
    if {[lsearch -exact $nets RDL] >= 0} {
        foreach shield {VDDP VSS} {
            if {[lsearch -exact $nets $shield] < 0} {lappend nets $shield}
        }
    }
    set tracks [dict create]
    set y $ytop
    set nets [lsort -command by_rank $nets]
    if {$reverse} {set nets [lreverse $nets]}
    if {$swap} {
        set a [lsearch -exact $nets RDL]
        set b [lsearch -exact $nets RDLB]
        lset nets $a RDLB
        lset nets $b RDL
    }
    if {$swap_bitlines} {
        set a [lsearch -exact $nets BL0]
        set b [lsearch -exact $nets BLB0]
        lset nets $a BLB0
        lset nets $b BL0
    }
    # a bitline's pair takes the track after next, so a written bitline couples little into the
    # unwritten one (DR-5)
    # Column 0's pair gets a shield track on either side and one between, so BL0 and BLB0 see the
    # same neighbours in every channel.
    global shield_tracks
    set last {}
    foreach net $nets {
        set column0 [regexp {^BLB?0$} $net]
        if {$column0 && ![regexp {^BLB?0$} $last]} {
            lappend shield_tracks $y
            set y [expr {$y - $track_pitch}]
        }
        if {[regexp {^BLB?([0-3])$} $net -> n] && [regexp {^BLB?([0-3])$} $last -> m] && $n == $m} {
            if {$column0} {lappend shield_tracks $y}
            set y [expr {$y - $track_pitch}]
        }
        dict set tracks $net $y
        set y [expr {$y - $track_pitch}]
        if {$column0 && [regexp {^BLB?0$} $last]} {
            lappend shield_tracks $y
            set y [expr {$y - $track_pitch}]
        }
        set last $net
    }
    return $tracks
}

# Metal1 stubs to their tracks, with the via on the track; returns the x span of each track
proc draw_stubs {stubs tracks spans} {
    foreach stub $stubs {
        lassign $stub net x y direction
        set yt [dict get $tracks $net]
        if {$direction eq "drop"} {
            via2 $x $yt
            vwire m3 $x $yt $y 0.3
            via2 $x $y
        } else {
            vwire m1 $x $y $yt 0.17
            via1 $x $yt
        }
        dict lappend spans "$net $yt" $x
    }
    return $spans
}
