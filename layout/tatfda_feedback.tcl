drc off
snap internal
units microns
cellname create tatfda_feedback
load tatfda_feedback -silent

source layout/devices.tcl

# helpers

# metal3 up to metal5, stacked on a via2
proc via345 {x y} {
    foreach metal {m3 m4 m5} {
        rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach cut {via3 via4} {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# kit device centred on (cx, cy)
proc place {name cx cy} {
    select cell $name
    set bb [box values]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    move to [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}]
    select clear
}

proc segment {name cx} {
    global width length
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $width l $length m 1 nx 1 guard 0 bar 0 doports 0
    place $name $cx 0
}

proc capacitor {name cx cy} {
    global side
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side m 1 doports 0
    place $name $cx $cy
}

# metal2 link between the heads of two segments on one side; nested links take tracks further out
proc link {col1 col2 end} {
    global head track
    set level [expr {($col2 - $col1 - 1) / 2}]
    set yh [expr {$end * $head}]
    set yt [expr {$end * ($head + 1.26 + $level * $track)}]
    foreach col [list $col1 $col2] {
        set x [column $col]
        via2 $x $yh
        vline $x $yh $yt
        via2 $x $yt
    }
    hline [column $col1] [column $col2] $yt
}

proc column {col} {
    global pitch
    return [expr {($col - 9.5) * $pitch}]
}

proc ring {cx cy gw gh} {
    set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    set parameters [dict merge $sg13g2::ruleset $types]
    box values $cx $cy $cx $cy
    sg13g2::guard_ring $gw $gh $parameters
}

# rppd unit segments, 2.5 kohm each

set width 2
set length 19
set pitch 3.0
set head [expr {$length / 2.0 + 0.24}]
set track 1.2

# Sixteen segments in the pattern A B C D D C B A A B C D D C B A, so every resistor has its
# centroid in the middle of the row: A is R_in of the p side (inp to rip), B of the n side,
# C is R_f of the p side (outp to rfp), D of the n side. Two dummies (-) close each end.
set pattern {- - a b c d d c b a a b c d d c b a - -}
for {set col 0} {$col < 20} {incr col} {
    segment seg_$col [column $col]
}

# each resistor starts and ends on a top head, with its links bottom, top, bottom
foreach letter {a b c d} first {inp inn outp outn} last {rip rin rfp rfn} {
    lassign [lsearch -all $pattern $letter] col0 col1 col2 col3
    link $col0 $col1 -1
    link $col1 $col2 1
    link $col2 $col3 -1
    set end_column($first) $col0
    set end_column($last) $col3
}

# dummies strapped to the ring
set xring [expr {[column 19] + 2.5}]
foreach sign {-1 1} {
    foreach end {-1 1} {
        set y [expr {$end * $head}]
        rect m1 [expr {$sign * $xring}] [expr {$y - 0.2}] [expr {$sign * ([column 19] - 4.0)}] [expr {$y + 0.2}]
    }
}

# ends of the four resistors, brought above the top tracks
set yend [expr {$head + 1.26 + 3 * $track + 2.0}]
foreach {net col} [array get end_column] {
    set x [column $col]
    via2 $x $head
    vline $x $head $yend
}

# C_f of each side above the row, the p side on the right beside rfp

set side 16.3
set ystack [expr {$yend + 5.3}]
set yplate [expr {$ystack + 4.0}]
capacitor cap_p 10.0 [expr {$yplate + 8.75}]
capacitor cap_n -10.0 [expr {$yplate + 8.75}]

# each plate is reached from a resistor end over its own metal2 jog: plate, net, x at the plate, jog
set plates {
    top outn -13.5 0
    bottom rfp 16.5 1
    top outp 4.0 2
    bottom rfn -4.0 3
}
foreach {plate net x level} $plates {
    set col $end_column($net)
    set yjog [expr {$yend + 0.5 + $level * $track}]
    vline [column $col] $yend $yjog
    if {[column $col] != $x} {
        via2 [column $col] $yjog
        hline [column $col] $x $yjog
        via2 $x $yjog
    }
    vline $x $yjog $ystack
    via345 $x $ystack

    # bottom plate: a metal5 tab onto the plate
    # top plate: a metal5 island, TopVia1 and a TopMetal1 lead into the plate
    if {$plate == "bottom"} {
        rect m5 [expr {$x - 1.0}] [expr {$ystack - 0.5}] [expr {$x + 1.0}] [expr {$yplate + 0.5}]
    } else {
        set yvia [expr {$yplate - 2.0}]
        rect m5 [expr {$x - 1.0}] [expr {$ystack - 0.5}] [expr {$x + 1.0}] [expr {$yplate - 1.0}]
        rect m6 [expr {$x - 1.0}] [expr {$yvia - 1.0}] [expr {$x + 1.0}] [expr {$yplate + 2.0}]
        rect via5 [expr {$x - 0.31}] [expr {$yvia - 0.31}] [expr {$x + 0.31}] [expr {$yvia + 0.31}]
    }
}

# substrate ring around the row and its tracks

set ybottom [expr {-$head - 1.26 - 3 * $track - 1.6}]
set ytop [expr {$head + 1.26 + 3 * $track + 1.1}]
ring 0 [expr {($ybottom + $ytop) / 2.0}] [expr {2 * $xring}] [expr {$ytop - $ybottom}]

# ports, in the order of the schematic

set ypin [expr {$yend - 1.0}]
foreach name {inp inn outp outn rip rin rfp rfn} index {1 2 3 4 5 6 7 8} {
    set x [column $end_column($name)]
    pin $name $index m3 [expr {$x - 0.4}] [expr {$ypin - 0.5}] [expr {$x + 0.4}] [expr {$ypin + 0.5}]
}
pin avss 9 m1 [expr {-$xring + 1.0}] [expr {$head - 0.15}] [expr {-$xring + 2.0}] [expr {$head + 0.15}]

# output

select top cell
file mkdir build/layout
gds write build/layout/tatfda_feedback.gds

# Magic writes rppd without EXTBlock (111/0); copy the salicide block of each body onto it
set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
top.shapes(layout.layer(111, 0)).insert(bodies.merged())
layout.write(sys.argv[1])
} build/layout/tatfda_feedback.gds
quit -noprompt
