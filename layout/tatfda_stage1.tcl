drc off
snap internal
units microns
cellname create tatfda_stage1
load tatfda_stage1 -silent

source layout/devices.tcl

# helpers

# ring diffusion is 0.4 um wide, so that its thick-oxide cover meets TGO.f
proc ring {kind cx cy gw gh} {
    if {$kind == "p"} {
        set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub diff_width 0.4}
    } else {
        set types {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.62 diff_width 0.4}
    }
    set parameters [dict merge $sg13g2::ruleset $types]
    box values $cx $cy $cx $cy
    sg13g2::guard_ring $gw $gh $parameters
}

# rows, from the resistors up

set yr -40.5
set yb2top -23.5
set yb1 -15.0
set yt 0.0
set yp1 14.25
set yp2 30.75
set yc 46.0
set yk 63.0
set yl1 76.0
set yl2 90.0
set yl3 104.5

# tail and its dummies

mos m9 nmos 0 $yt 10 2 12 top
mos m9_dl nmos -16.77 $yt 10 2 1 top
mos m9_dr nmos 16.77 $yt 10 2 1 top
taps m9 1 2.5
taps m9 0 -2.5
lassign [span m9] x1 x2
hline $x1 $x2 [expr {$yt + 2.5}]
hline -20.5 20.5 [expr {$yt - 2.5}]
via1 -20.5 [expr {$yt - 2.5}]
via1 20.5 [expr {$yt - 2.5}]
set yvtail [expr {$yt + 6.2}]
gate m9 0 $yvtail
hline -10.0 26.0 $yvtail
foreach d {m9_dl m9_dr} sign {-1 1} {
    set ys [dummy $d]
    strap [lindex $dev($d) 0] $ys [expr {$sign * 20.5}] $ys
}

# input pair: two rows, ABBA over BAAB, between dummies

set unit_pitch 4.06
set lower {d a b b a d}
set upper {d b a a b d}
set ypin [expr {$yp1 + 7.35}]
set ynin [expr {$yp1 + 8.55}]
foreach row {lower upper} y [list $yp1 $yp2] side {top bottom} offset {-0.69 0.69} {
    set i 0
    foreach kind [set $row] {
        set x [expr {($i - 2.5) * $unit_pitch}]
        set name pair_${row}_$i
        mos $name nmos $x $y 12.5 1 2 $side
        if {$kind == "d"} {
            set ys [dummy $name]
            strap $x $ys [expr {$x < 0 ? -20.5 : 20.5}] $ys
        } else {
            taps $name 1 0
            if {$kind == "a"} {
                taps $name 0 3.5
                gate $name [expr {$x + $offset}] $ypin
            } else {
                taps $name 0 -3.5
                gate $name [expr {$x + $offset}] $ynin
            }
        }
        incr i
    }
    hline -15.0 8.5 [expr {$y + 3.5}]
    hline -8.5 8.5 $y
    hline -8.5 15.0 [expr {$y - 3.5}]
}
hline -26.0 9.0 $ypin
hline -26.0 9.0 $ynin

# cascodes and start-up clamps

mos m3 nmos -10.92 $yc 10 1 5 bottom
mos m19 nmos -3.41 $yc 10 1 4 bottom
mos m20 nmos 3.41 $yc 10 1 4 bottom
mos m4 nmos 10.92 $yc 10 1 5 bottom
taps m3 1 3.0
taps m3 0 0.0
taps m19 1 0.0
taps m19 0 -3.0
taps m20 1 0.0
taps m20 0 -3.0
taps m4 1 3.0
taps m4 0 0.0
hline -17.0 [lindex [span m3] 1] [expr {$yc + 3.0}]
hline 17.0 [lindex [span m4] 0] [expr {$yc + 3.0}]
hline -15.0 [lindex [span m19] 1] $yc
hline 15.0 [lindex [span m20] 0] $yc
hline [lindex [span m19] 0] [lindex [span m20] 1] [expr {$yc - 3.0}]
set yvclamp [expr {$yc - 6.2}]
set yvcn [expr {$yc - 7.4}]
gate m3 [lindex $dev(m3) 0] $yvcn
gate m4 [lindex $dev(m4) 0] $yvcn
gate m19 [lindex $dev(m19) 0] $yvclamp
gate m20 [lindex $dev(m20) 0] $yvclamp
hline -26.0 [lindex $dev(m4) 0] $yvcn
hline -26.0 [lindex $dev(m20) 0] $yvclamp

# tail, first-stage drains

vline 0 [expr {$yt + 2.5}] [expr {$yc - 3.0}]
foreach y [list [expr {$yt + 2.5}] $yp1 $yp2 [expr {$yc - 3.0}]] {
    via2 0 $y
}
vline -15.0 [expr {$yp1 + 3.5}] $yc
vline 15.0 [expr {$yp1 - 3.5}] $yc
foreach y [list [expr {$yp1 + 3.5}] [expr {$yp2 + 3.5}] $yc] {
    via2 -15.0 $y
}
foreach y [list [expr {$yp1 - 3.5}] [expr {$yp2 - 3.5}] $yc] {
    via2 15.0 $y
}

# pmos cascodes

mos m5 pmos -8.55 $yk 10 1 10 top
mos m6 pmos 8.55 $yk 10 1 10 top
foreach d {m5 m6} {
    taps $d 1 2.5
    taps $d 0 -2.5
}
hline -17.0 [lindex [span m5] 1] [expr {$yk + 2.5}]
hline 17.0 [lindex [span m6] 0] [expr {$yk + 2.5}]
hline -18.5 [lindex [span m5] 1] [expr {$yk - 2.5}]
hline 18.5 [lindex [span m6] 0] [expr {$yk - 2.5}]
set yvcp [expr {$yk + 6.5}]
gate m5 [lindex $dev(m5) 0] $yvcp
gate m6 [lindex $dev(m6) 0] $yvcp
hline -38.0 [lindex $dev(m6) 0] $yvcp

# pmos loads: each one in two halves, one above the other

mos m7_a pmos -15.93 $yl1 10 2 12 top
mos m8_a pmos 15.93 $yl1 10 2 12 top
mos m7_b pmos -15.93 $yl2 10 2 12 bottom
mos m8_b pmos 15.93 $yl2 10 2 12 bottom
foreach d {m7_a m8_a m7_b m8_b} {
    taps $d 1 2.5
    taps $d 0 -2.5
}
foreach y [list $yl1 $yl2] {
    hline -33.0 33.0 [expr {$y - 2.5}]
    hline -30.0 -2.0 [expr {$y + 2.5}]
    hline 2.0 30.0 [expr {$y + 2.5}]
    via1 -33.0 [expr {$y - 2.5}]
    via1 33.0 [expr {$y - 2.5}]
}
set yvbp [expr {$yl1 + 7.0}]
gate m7_a -15.93 $yvbp
gate m8_a 15.93 $yvbp
gate m7_b -15.93 $yvbp
gate m8_b 15.93 $yvbp
hline -38.0 16.0 $yvbp

# first-stage outputs and load drains

vline -17.0 [expr {$yc + 3.0}] [expr {$yk + 2.5}]
vline 17.0 [expr {$yc + 3.0}] [expr {$yk + 2.5}]
via2 -17.0 [expr {$yc + 3.0}]
via2 -17.0 [expr {$yk + 2.5}]
via2 17.0 [expr {$yc + 3.0}]
via2 17.0 [expr {$yk + 2.5}]
vline -18.5 [expr {$yk - 2.5}] [expr {$yl2 + 2.5}]
vline 18.5 [expr {$yk - 2.5}] [expr {$yl2 + 2.5}]
foreach y [list [expr {$yk - 2.5}] [expr {$yl1 + 2.5}] [expr {$yl2 + 2.5}]] {
    via2 -18.5 $y
    via2 18.5 $y
}

# common-mode feedback: two source-coupled pairs below the tail, ABBA each with the sensing device as A

set yvcm1 -7.7
set ysense -8.9
set pair_pitch 3.68
foreach half {left right} sign {-1 1} {
    set i 0
    foreach kind {d a b b a d} {
        set x [expr {$sign * (12.0 + ($i - 2.5) * $pair_pitch)}]
        set name cm_${half}_$i
        mos $name nmos $x $yb1 10 2 1 top
        if {$kind == "d"} {
            set ys [dummy $name]
            if {abs($x) > 12.0} {
                strap $x $ys [expr {$sign * 24.5}] $ys
            } else {
                strap $x $ys $x -6.5
            }
        } elseif {$kind == "a"} {
            via1 [stripe_x $name 0] [expr {$yb1 + 3.6}]
            via1 [stripe_x $name 1] [expr {$yb1 - 1.2}]
            gate $name $x $ysense
        } else {
            via1 [stripe_x $name 0] [expr {$yb1 + 1.2}]
            via1 [stripe_x $name 1] [expr {$yb1 - 3.6}]
            gate $name $x $yvcm1
        }
        incr i
    }
    set xin [expr {$sign * 3.5}]
    set xout [expr {$sign * 20.5}]
    hline $xin $xout [expr {$yb1 - 1.2}]
    hline $xin $xout [expr {$yb1 - 3.6}]
    hline $xin $xout $ysense
}
hline -24.0 24.0 [expr {$yb1 + 3.6}]
hline -24.0 24.0 [expr {$yb1 + 1.2}]
hline -30.0 19.0 $yvcm1

# current sources of the pairs, the tail diode and its cascode

set yvbn -22.3
set yb2gate -21.1
foreach name {m12 m22 m23 m15} x {-16.0 -8.0 8.0 16.0} {
    mos $name nmos $x [expr {$yb2top - 3.0}] 6 2 1 top
    via1 [stripe_x $name 0] -28.0
    via1 [stripe_x $name 1] -29.0
    hline [stripe_x $name 0] $x -28.0
    gate $name $x $yvbn
}
hline -30.0 17.0 $yvbn
mos m24 nmos -2.4 [expr {$yb2top - 5.0}] 10 1 2 top
mos m18 nmos 2.4 [expr {$yb2top - 6.0}] 12 2 1 top
taps m24 0 [expr {-25.0 - ($yb2top - 5.0)}]
taps m24 1 [expr {-26.5 - ($yb2top - 5.0)}]
via1 [stripe_x m18 0] -26.5
via1 [stripe_x m18 1] -29.0
gate m24 -2.4 $yb2gate
gate m18 2.4 $yb2gate
hline [stripe_x m24 0] 25.5 -25.0
hline [stripe_x m24 1] [stripe_x m18 0] -26.5
hline -24.5 24.5 -29.0
via1 -24.5 -29.0
via1 24.5 -29.0
hline -2.4 0.0 $yb2gate
hline 2.4 25.5 $yb2gate

# degeneration and the dividers from the outputs to vcm, folded so every end is at the top

foreach half {left right} sign {-1 1} {
    set low50 [res r_deg_${half}_a [expr {$sign * 16.0}] $yr 50]
    res r_deg_${half}_b [expr {$sign * 8.0}] $yr 50
    set low45 [res r_div_${half}_a [expr {$sign * 10.8}] $yr 45]
    res r_div_${half}_b [expr {$sign * 6.0}] $yr 45
    res r_div_${half}_c [expr {$sign * 3.6}] $yr 45
    res r_div_${half}_d [expr {$sign * 1.2}] $yr 45
    foreach {xa xb y} [list 16.0 8.0 $low50 10.8 6.0 $low45 3.6 1.2 $low45] {
        via2 [expr {$sign * $xa}] $y
        via2 [expr {$sign * $xb}] $y
        rect m3 [expr {min($sign * $xa, $sign * $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($sign * $xa, $sign * $xb) + 0.15}] [expr {$y + 0.15}]
    }
    hline [expr {$sign * 6.0}] [expr {$sign * 3.6}] $yr
    via2 [expr {$sign * 10.8}] $yr
    rect m3 [expr {$sign * 10.8 - 0.4}] [expr {$yr - 0.15}] [expr {$sign * 10.8 + 0.4}] [expr {$yr + 1.0}]
}
hline -1.2 1.2 $yr

# pair sources, sense taps and vcm down to the resistors

foreach x {-16.0 -8.0 8.0 16.0} y {-16.2 -18.6 -18.6 -16.2} {
    vline $x $yr $y
    via2 $x $yr
    via2 $x -28.0
    via2 $x $y
}
foreach x {-4.8 4.8} {
    vline $x $yr $ysense
    via2 $x $yr
    via2 $x $ysense
}
vline 0 $yr $yvcm1
foreach y [list $yr $yb2gate $yvcm1] {
    via2 0 $y
}

# cmfb loads: sum and dummy diodes and the mirror to the tail diode

set ycm_gate [expr {$yl3 - 6.0 - 1.0}]
set ydum_gate [expr {$yl3 - 6.0 - 2.2}]
mos m21 pmos -7.0 $yl3 12 2 4 bottom
mos m16 pmos 7.0 $yl3 12 2 4 bottom
mos m17 pmos 19.0 $yl3 12 2 4 bottom
foreach d {m21 m16 m17} {
    taps $d 0 -3.0
}
taps m21 1 3.0
taps m16 1 1.0
taps m17 1 3.0
hline -33.0 33.0 [expr {$yl3 - 3.0}]
via1 -33.0 [expr {$yl3 - 3.0}]
via1 33.0 [expr {$yl3 - 3.0}]
hline -24.0 [lindex [span m21] 1] [expr {$yl3 + 3.0}]
hline [lindex [span m16] 0] 24.0 [expr {$yl3 + 1.0}]
hline [lindex [span m17] 0] 25.5 [expr {$yl3 + 3.0}]
gate m21 -7.0 $ydum_gate
gate m16 7.0 $ycm_gate
gate m17 19.0 $ycm_gate
hline -24.0 -7.0 $ydum_gate
hline 7.0 24.0 $ycm_gate

# cmfb trunks: cdum and csum up the sides, vtail beside csum

vline -24.0 [expr {$yb1 + 3.6}] [expr {$yl3 + 3.0}]
foreach y [list [expr {$yb1 + 3.6}] $ydum_gate [expr {$yl3 + 3.0}]] {
    via2 -24.0 $y
}
vline 24.0 [expr {$yb1 + 1.2}] [expr {$yl3 + 1.0}]
foreach y [list [expr {$yb1 + 1.2}] $ycm_gate [expr {$yl3 + 1.0}]] {
    via2 24.0 $y
}
vline 25.5 -25.0 [expr {$yl3 + 3.0}]
foreach y [list -25.0 $yb2gate $yvtail [expr {$yl3 + 3.0}]] {
    via2 25.5 $y
}

# guard rings: substrate around the nmos, n-well around the pmos

ring p 0 [expr {($yt - 6.5 + $yc + 6.5) / 2.0}] 41.0 [expr {$yc - $yt + 13.0}]
ring p 0 -22.0 49.0 31.0
set ybot [expr {$yk - 7.0}]
set ytop [expr {$yl3 + 8.0}]
box values -33.0 $ybot 33.0 $ytop
paint nwell
ring n 0 [expr {($ybot + $ytop) / 2.0}] 66.0 [expr {$ytop - $ybot}]

# the loads are wider than LU.a allows from the ring alone, so a tie runs up the centre line
box values -0.2 $ybot 0.2 $ytop
paint hvnsc

# ports, in the order of the schematic

pin avdd 1 m1 -33.0 [expr {$ytop - 1.0}] -33.0 [expr {$ytop - 1.0}]
pin avss 2 m1 -20.5 [expr {$yt - 1.0}] -20.5 [expr {$yt - 1.0}]
pin inp 3 m2 -26.0 [expr {$ypin - 0.3}] -25.0 [expr {$ypin + 0.3}]
pin inn 4 m2 -26.0 [expr {$ynin - 0.3}] -25.0 [expr {$ynin + 0.3}]
pin o1p 5 m3 16.6 [expr {$yk - 6.0}] 17.4 [expr {$yk - 5.0}]
pin o1n 6 m3 -17.4 [expr {$yk - 6.0}] -16.6 [expr {$yk - 5.0}]
pin xp 7 m3 18.1 [expr {$yl2}] 18.9 [expr {$yl2 + 1.0}]
pin xn 8 m3 -18.9 [expr {$yl2}] -18.1 [expr {$yl2 + 1.0}]
pin outp 9 m3 -11.2 [expr {$yr + 0.5}] -10.4 [expr {$yr + 1.0}]
pin outn 10 m3 10.4 [expr {$yr + 0.5}] 11.2 [expr {$yr + 1.0}]
pin vcm 11 m2 -30.0 [expr {$yvcm1 - 0.3}] -29.0 [expr {$yvcm1 + 0.3}]
pin vbn 12 m2 -30.0 [expr {$yvbn - 0.3}] -29.0 [expr {$yvbn + 0.3}]
pin vbp 13 m2 -38.0 [expr {$yvbp - 0.3}] -37.0 [expr {$yvbp + 0.3}]
pin vcn 14 m2 -26.0 [expr {$yvcn - 0.3}] -25.0 [expr {$yvcn + 0.3}]
pin vcp 15 m2 -38.0 [expr {$yvcp - 0.3}] -37.0 [expr {$yvcp + 0.3}]
pin vclamp 16 m2 -26.0 [expr {$yvclamp - 0.3}] -25.0 [expr {$yvclamp + 0.3}]

# output

select top cell
file mkdir build/layout
gds write build/layout/tatfda_stage1.gds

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
} build/layout/tatfda_stage1.gds
quit -noprompt
