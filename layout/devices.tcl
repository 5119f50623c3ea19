proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal2 line of width 0.6, vertical metal3 line of width 0.8
proc hline {x1 x2 y} {
    rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.3}] [expr {max($x1, $x2)}] [expr {$y + 0.3}]
}

proc vline {x y1 y2} {
    rect m3 [expr {$x - 0.4}] [expr {min($y1, $y2)}] [expr {$x + 0.4}] [expr {max($y1, $y2)}]
}

# a device of the kit's generator, centred on (cx, cy); side is where its gate contacts are
proc mos {name type cx cy w l nf side} {
    global dev
    if {$side == "top"} {
        set pads {topc 1 botc 0}
    } else {
        set pads {topc 0 botc 1}
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$pads
    select cell $name
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
    set dev($name) [list $cx $cy $w $l $nf $side [expr {$l + 0.38}]]
}

proc stripe_x {name k} {
    global dev
    lassign $dev($name) cx cy w l nf side pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# via1 on every stripe of the given parity (0 even, 1 odd) at height dy from the centre
proc taps {name parity dy} {
    global dev
    lassign $dev($name) cx cy w l nf side pitch
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via1 [stripe_x $name $k] [expr {$cy + $dy}]
    }
}

# span of the stripes, for buses across a device
proc span {name} {
    global dev
    lassign $dev($name) cx cy w l nf side pitch
    return [list [stripe_x $name 0] [stripe_x $name $nf]]
}

# metal1 bar over the gate contacts; returns its outer edge
proc gatebar {name} {
    global dev
    lassign $dev($name) cx cy w l nf side pitch
    set x1 [expr {$cx - ($nf - 1) / 2.0 * $pitch - $l / 2.0 + 0.02}]
    set x2 [expr {$cx + ($nf - 1) / 2.0 * $pitch + $l / 2.0 - 0.02}]
    if {$side == "top"} {
        rect m1 $x1 [expr {$cy + $w / 2.0 + 0.14}] $x2 [expr {$cy + $w / 2.0 + 0.30}]
        return [expr {$cy + $w / 2.0 + 0.30}]
    } else {
        rect m1 $x1 [expr {$cy - $w / 2.0 - 0.30}] $x2 [expr {$cy - $w / 2.0 - 0.14}]
        return [expr {$cy - $w / 2.0 - 0.30}]
    }
}

# gate bar joined to the metal2 line at y, at x
proc gate {name x y} {
    set edge [gatebar $name]
    rect m1 [expr {$x - 0.15}] [expr {min($edge, $y) - 0.05}] [expr {$x + 0.15}] [expr {max($edge, $y) + 0.05}]
    via1 $x $y
}

# dummy: gate, source and drain strapped in metal1 on the gate side; returns the strap's y
proc dummy {name} {
    global dev
    lassign $dev($name) cx cy w l nf side pitch
    set x1 [expr {[stripe_x $name 0] - 0.13}]
    set x2 [expr {[stripe_x $name $nf] + 0.13}]
    if {$side == "top"} {
        rect m1 $x1 [expr {$cy + $w / 2.0 - 0.6}] $x2 [expr {$cy + $w / 2.0 + 0.30}]
        return [expr {$cy + $w / 2.0 + 0.06}]
    } else {
        rect m1 $x1 [expr {$cy - $w / 2.0 - 0.30}] $x2 [expr {$cy - $w / 2.0 + 0.6}]
        return [expr {$cy - $w / 2.0 - 0.06}]
    }
}

# rppd segment, upright, with its top contact head centred on (cx, ytop); returns the bottom head's y
proc res {name cx ytop l} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 1 l $l m 1 nx 1 guard 0 bar 0 doports 0
    select cell $name
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set cy [expr {$ytop - $l / 2.0 - 0.24}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
    return [expr {$cy - $l / 2.0 - 0.24}]
}

# metal1 strap from a dummy to a tie
proc strap {x1 y1 x2 y2} {
    rect m1 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
