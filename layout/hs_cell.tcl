# hs_cell: 6T cell with the NMOS row on the VSS rail and the PMOS row on the VDD rail. The cell
# above is its mirror image, so each rail, tap and nwell is shared by two cells.

set cell_width 5.0
set cell_height 3.3

proc poly_contact {x y} {
    centred_box $x $y 0.33 0.33
    paint poly
    centred_box $x $y 0.33 0.17
    paint li
    centred_box $x $y 0.17 0.17
    paint pc
}

proc draw_hs_cell {} {
    global cell_width cell_height
    load hs_cell
    set w $cell_width
    set h $cell_height

    # rows, gate columns and node tracks
    set yn 0.92
    set yp 2.62
    set xa1 0.775
    set xp1 1.82
    set xp2 [expr {$w - $xp1}]
    set xa2 [expr {$w - $xa1}]
    set g1 1.64
    set g2 2.06
    set xq [expr {$xa1 + 0.22}]
    set xqb [expr {$w - $xq}]
    set wl_y [expr {$yn - 0.485}]

    # devices
    set inner {viasrc 0 viadrn 0 viagate 0 topc 0 botc 0}
    device Maccess_q sky130_fd_pr__nfet_01v8 0.42 0.15 $xa1 $yn 0 viasrc 0 viadrn 0 topc 0 botc 1
    device Mpull_down_q sky130_fd_pr__nfet_01v8 0.84 0.18 $xp1 $yn 0 {*}$inner
    device Mpull_down_qb sky130_fd_pr__nfet_01v8 0.84 0.18 $xp2 $yn 0 {*}$inner
    device Maccess_qb sky130_fd_pr__nfet_01v8 0.42 0.15 $xa2 $yn 0 viasrc 0 viadrn 0 topc 0 botc 1
    device Mpull_up_q sky130_fd_pr__pfet_01v8 0.42 0.5 $xp1 $yp 0 {*}$inner
    device Mpull_up_qb sky130_fd_pr__pfet_01v8 0.42 0.5 $xp2 $yp 0 {*}$inner

    # gate poly from each pull-down to its pull-up, with the cross-coupling contacts
    vwire poly $xp1 [expr {$yn + 0.52}] [expr {$yp - 0.32}] 0.18
    vwire poly $xp2 [expr {$yn + 0.52}] [expr {$yp - 0.32}] 0.18
    poly_contact $xp1 $g1
    poly_contact $xp2 $g2
    vwire poly $xp2 $g2 [expr {$yp - 0.375}] 0.33

    # node q
    hwire li [expr {$xa1 + 0.22}] [expr {$xp1 - 0.235}] $yn 0.17
    vwire li $xq $yn $yp 0.17
    hwire li $xq [expr {$xp1 - 0.395}] $yp 0.17
    hwire li $xq $xp2 $g2 0.17

    # node qb
    hwire li [expr {$xp2 + 0.235}] [expr {$xa2 - 0.22}] $yn 0.17
    vwire li $xqb $yn $yp 0.17
    hwire li [expr {$xp2 + 0.395}] $xqb $yp 0.17
    hwire li $xp1 $xqb $g1 0.17

    # VSS rail and tap
    set xmid [expr {$w / 2.0}]
    vwire li [expr {$xp1 + 0.235}] 0 $yn 0.17
    vwire li [expr {$xp2 - 0.235}] 0 $yn 0.17
    hwire li [expr {$xp1 + 0.235}] [expr {$xp2 - 0.235}] 0 0.17
    ptap $xmid 0
    mcon $xmid 0
    hwire m1 0 $w 0 0.34

    # VDD rail, tap and nwell
    vwire li [expr {$xp1 + 0.395}] $yp $h 0.17
    vwire li [expr {$xp2 - 0.395}] $yp $h 0.17
    hwire li [expr {$xp1 + 0.395}] [expr {$xp2 - 0.395}] $h 0.17
    ntap $xmid $h
    mcon $xmid $h
    hwire m1 0 $w $h 0.34
    rect nwell 0 1.95 $w [expr {$h + 0.4}]

    # wordline on metal1 through both access gate contacts
    hwire m1 0 $w $wl_y 0.23

    # bitlines on metal2
    li_m2 [expr {$xa1 - 0.22}] $yn
    li_m2 [expr {$xa2 + 0.22}] $yn
    vwire m2 [expr {$xa1 - 0.22}] 0 $h 0.2
    vwire m2 [expr {$xa2 + 0.22}] 0 $h 0.2

    # storage node names for the extracted netlist
    box values [expr {$xq - 0.05}]um [expr {$yp - 0.05}]um [expr {$xq + 0.05}]um [expr {$yp + 0.05}]um
    label q FreeSans 0.1um 0 0 0 c li
    box values [expr {$xqb - 0.05}]um [expr {$yp - 0.05}]um [expr {$xqb + 0.05}]um [expr {$yp + 0.05}]um
    label qb FreeSans 0.1um 0 0 0 c li
}
