# Drawing helpers shared by the slice's blocks. Every length is in um.

set device_cells [dict create]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One kit device from its own generator, with its gate centred at x y. The generator centres its
# bounding box, not the gate, when the two gate contacts differ, so the gate is found in the
# generated cell. Each set of parameters is generated once and reused.
proc device {name model w l x y {orient 0} args} {
    global device_cells
    set params [dict merge [sky130::${model}_defaults] [dict create w $w l $l guard 0] $args]
    if {[dict exists $device_cells $params]} {
        lassign [dict get $device_cells $params] cell dx dy
    } else {
        set cell [magic::gencell_makecell sky130::$model {*}$params]
        set parent [cellname list self]
        load $cell
        box values -50um -50um 50um 50um
        select area [string range $model 14 17]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $parent
        set dx [expr {($x1 + $x2) * 0.0025}]
        set dy [expr {($y1 + $y2) * 0.0025}]
        dict set device_cells $params [list $cell $dx $dy]
    }
    switch -- $orient {
        v {set dy [expr {-$dy}]}
        h {set dx [expr {-$dx}]}
        180 {set dx [expr {-$dx}]; set dy [expr {-$dy}]}
    }
    box values 0 0 0 0
    set instance [getcell $cell $orient child 0 0 parent [expr {$x - $dx}]um [expr {$y - $dy}]um]
    select cell $instance
    identify $name
    select clear
}

proc centred_box {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    box values [expr {$x - $hw}]um [expr {$y - $hh}]um [expr {$x + $hw}]um [expr {$y + $hh}]um
}

# li to metal1, with the li pad under it
proc mcon {x y {dir default}} {
    centred_box $x $y 0.17 0.17
    paint li
    sky130::mcon_draw $dir
}

# metal1 to metal2; the wider enclosure goes along x for metal1 and along y for metal2
proc via1 {x y} {
    centred_box $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred_box $x $y 0.28 0.28
    sky130::via2_draw
}


# li up to metal2 in one place
proc li_m2 {x y} {
    mcon $x $y
    via1 $x $y
}


# substrate and well taps: the tap diffusion and its li stretched along x, with a contact every
# 12 um at most, so no diffusion of a long row is 15 um from one (LU.2, LU.3)
proc tap {diffusion contact x y length} {
    centred_box $x $y $length 0.29
    paint $diffusion
    centred_box $x $y [expr {$length - 0.08}] 0.17
    paint li
    set count [expr {int(ceil($length / 12.0))}]
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x - $length / 2.0 + ($i + 0.5) * $length / $count}]
        centred_box $xc $y 0.17 0.17
        paint $contact
    }
}

proc ptap {x y {length 0.41}} {
    tap psd psc $x $y $length
}

proc ntap {x y {length 0.41}} {
    tap nsd nsc $x $y $length
}

# a wire of one layer along x or y between two centre points, square ends as in a path
proc hwire {layer x1 x2 y width} {
    set hw [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {$y - $hw}] [expr {max($x1, $x2) + $hw}] [expr {$y + $hw}]
}

proc vwire {layer x y1 y2 width} {
    set hw [expr {$width / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2) - $hw}] [expr {$x + $hw}] [expr {max($y1, $y2) + $hw}]
}
