# rx_core layout: both TIAs, their shared bias and the offset op-amp, placed and strapped by hand.
# Run from the project root by `make layout`. Coordinates are in um; the TIAs mirror about x = 0.

set out build/layout
file mkdir $out
cd $out
drc off
load rx_core -quiet

# drawing helpers
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc sq {layer x y half} {R $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}
# via pads with the wider enclosure along one axis
proc V1 {x y} {R via1 [expr {$x-0.17}] [expr {$y-0.13}] [expr {$x+0.17}] [expr {$y+0.13}]}
proc V1v {x y} {R via1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
proc V2 {x y} {R via2 [expr {$x-0.165}] [expr {$y-0.185}] [expr {$x+0.165}] [expr {$y+0.185}]}
proc V3 {x y} {sq via3 $x $y 0.2}
proc V4 {x y} {sq via4 $x $y 0.8}
proc stack {x y} {V1 $x $y; V2 $x $y; sq metal3 $x $y 0.25; V3 $x $y}
proc stripe_via {x y1 y2} {R via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2}
proc mirror {side x} {expr {$side * $x}}

proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one generated cell for each parameter set
proc device {dev args} {
    global cache
    set key "$dev $args"
    if {[info exists cache($key)]} {return $cache($key)}
    set params [sky130::${dev}_defaults]
    foreach {name value} $args {dict set params $name $value}
    set inst gen[array size cache]
    box 0 0 0 0
    magic::gencell sky130::$dev $inst {*}$params
    set cache($key) [instance list celldef $inst]
    select cell $inst
    delete
    return $cache($key)
}
proc place {def x y args} {
    box 0 0 0 0
    getcell $def {*}$args child 0 0 parent ${x}um ${y}um
}

# substrate and well taps up to metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    R $diff $x1 $y1 $x2 $y2
    R $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R locali $x1 $y1 $x2 $y2
    R mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R metal1 $x1 $y1 $x2 $y2
}

# finger geometry of the generated MOS cells
proc pitch {l nf} {
    if {$l < 0.26} {return [expr {$nf > 1 ? 0.48 : 0.44}]}
    return [expr {$l + 0.29}]
}
proc stripe_x {x l nf i} {expr {$x + ($i - $nf / 2.0) * [pitch $l $nf]}}
proc finger_x {x l nf f} {expr {$x + ($f + 0.5 - $nf / 2.0) * [pitch $l $nf]}}
proc pad_y {type w} {expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}}

# floorplan
set half 76.0
set yA 13.5
set yB 33.0
set yC 51.5
set yBus 58.0
set yTrack 81.0
set yD1 72.0
set yD2 106.5
set yMim 146.0
set yTop 180.0

# supply rails and spines
R metal4 -$half 0 $half 4
R metal4 -$half $yTop $half [expr {$yTop + 4}]
foreach side {-1 1} {
    # vss on metal4 up to the op-amp's channel, vdd on metal5 down to the TIA bus
    R metal4 [mirror $side 76] 0 [mirror $side 73.6] [expr {$side < 0 ? $yTrack + 0.6 : $yMim + 2.0}]
    R metal5 [mirror $side 73.1] [expr {$yBus - 0.8}] [mirror $side 71.5] [expr {$yTop + 4}]
    V4 [mirror $side 72.3] $yBus
    V4 [mirror $side 72.3] [expr {$yTop + 2}]
}
R metal4 -73.1 [expr {$yBus - 0.8}] 73.1 [expr {$yBus + 0.8}]

# ---------------------------------------------------------------- TIA pair

# substrate ring round the TIA nfets
tap p -36.0 4.5 36.0 5.0
tap p -36.0 43.5 36.0 44.0
tap p -36.0 4.5 -35.5 44.0
tap p 35.5 4.5 36.0 44.0

# gain devices: one array of 68 fingers, ABBA units, a dummy unit at each end
set m1 [device sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 68 guard 0]
place $m1 0 $yA
set units {}
for {set k 0} {$k < 32} {incr k} {lappend units [expr {($k % 4 == 0 || $k % 4 == 3) ? "s" : "r"}]}
set units [concat d $units d]
set bars {vss {-4.6 -2.6} s {-1.8 -0.2} r {0.6 2.2}}
for {set i 0} {$i <= 68} {incr i 2} {
    set x [stripe_x 0 0.15 68 $i]
    stripe_via $x [expr {$yA - 4.6}] [expr {$yA - 2.6}]
}
for {set u 0} {$u < 34} {incr u} {
    set net [lindex $units $u]
    set xd [stripe_x 0 0.15 68 [expr {2 * $u + 1}]]
    set xb [finger_x 0 0.15 68 [expr {2 * $u}]]
    set xt [finger_x 0 0.15 68 [expr {2 * $u + 1}]]
    if {$net eq "d"} {
        stripe_via $xd [expr {$yA - 4.6}] [expr {$yA - 2.6}]
        # dummy gates to their own source stripe
        set xs [stripe_x 0 0.15 68 [expr {$u == 0 ? 0 : 68}]]
        R metal1 $xs [expr {$yA - 5.39}] [expr {$u == 0 ? $xb + 0.145 : $xb - 0.145}] [expr {$yA - 5.16}]
        R metal1 [expr {$xs - 0.115}] [expr {$yA - 5.39}] [expr {$xs + 0.115}] [expr {$yA - 4.9}]
        R metal1 $xs [expr {$yA + 5.16}] [expr {$u == 0 ? $xt + 0.145 : $xt - 0.145}] [expr {$yA + 5.39}]
        R metal1 [expr {$xs - 0.115}] [expr {$yA + 4.9}] [expr {$xs + 0.115}] [expr {$yA + 5.39}]
        continue
    }
    lassign [dict get $bars $net] b1 b2
    stripe_via $xd [expr {$yA + $b1}] [expr {$yA + $b2}]
    if {$net eq "s"} {
        V1 $xt [expr {$yA + 5.275}]
        V1 $xb [expr {$yA - 5.275}]
    } else {
        R metal1 [expr {$xt - 0.145}] [expr {$yA + 5.16}] [expr {$xt + 0.145}] [expr {$yA + 6.3}]
        R via1 [expr {$xt - 0.13}] [expr {$yA + 5.98}] [expr {$xt + 0.13}] [expr {$yA + 6.28}]
        R metal1 [expr {$xb - 0.145}] [expr {$yA - 6.3}] [expr {$xb + 0.145}] [expr {$yA - 5.16}]
        R via1 [expr {$xb - 0.13}] [expr {$yA - 6.28}] [expr {$xb + 0.13}] [expr {$yA - 5.98}]
    }
}
R metal2 -17.4 [expr {$yA - 4.6}] 17.4 [expr {$yA - 2.6}]
foreach side {-1 1} {
    # drain bar to the output column, gate bars to the input column
    set far [expr {$side < 0 ? -19.6 : 19.6}]
    set gate [expr {$side < 0 ? -18.4 : 18.4}]
    set drain [dict get $bars [expr {$side < 0 ? "s" : "r"}]]
    R metal2 $far [expr {$yA + [lindex $drain 0]}] [mirror $side -15.0] [expr {$yA + [lindex $drain 1]}]
    if {$side < 0} {
        R metal2 $gate [expr {$yA + 5.1}] 16.0 [expr {$yA + 5.45}]
        R metal2 $gate [expr {$yA - 5.45}] 16.0 [expr {$yA - 5.1}]
    } else {
        R metal2 -16.0 [expr {$yA + 5.93}] $gate [expr {$yA + 6.33}]
        R metal2 -16.0 [expr {$yA - 6.33}] $gate [expr {$yA - 5.93}]
    }
}

# vss straps from the gain array and the ring to the rail
foreach x {-12 -4 4 12} {
    R metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$yA - 2.6}]
    V2 $x [expr {$yA - 3.6}]
    V1 $x 4.75
    V2 $x 4.75
    V3 $x 2.0
}

foreach side {-1 1} {
    set xc [mirror $side 27.0]
    if {$side < 0} {
        set in pd; set outn outs
    } else {
        set in pdref; set outn outr
    }

    # columns: input, output, follower source
    set cg [mirror $side 18.1]
    set cd [mirror $side 19.3]
    set cr [mirror $side 22.3]
    R metal3 [expr {$cg - 0.3}] 0 [expr {$cg + 0.3}] [expr {$yB - 1.6}]
    V2 $cg [expr {$yA + ($side < 0 ? 5.275 : 6.13)}]
    V2 $cg [expr {$yA - ($side < 0 ? 5.275 : 6.13)}]
    pin $in metal3 [expr {$cg - 0.3}] 0 [expr {$cg + 0.3}] 0.6
    R metal3 [expr {$cd - 0.3}] [expr {$yA - 1.8}] [expr {$cd + 0.3}] [expr {$yC + 0.6}]
    V2 $cd [expr {$yA + ($side < 0 ? -1.0 : 1.4)}]
    R metal3 [expr {$cr - 0.3}] [expr {$yA + 3.0}] [expr {$cr + 0.3}] [expr {$yB + 3.0}]

    # follower sink, nbias on its gates
    set mfs [device sky130_fd_pr__nfet_01v8 w 15 l 1 nf 8 guard 0]
    place $mfs $xc $yA
    for {set i 0} {$i <= 8} {incr i} {
        set x [stripe_x $xc 1 8 $i]
        if {$i % 2 == 0} {
            stripe_via $x [expr {$yA - 6.5}] [expr {$yA - 4.5}]
        } else {
            stripe_via $x [expr {$yA + 3.0}] [expr {$yA + 5.0}]
        }
    }
    set x0 [finger_x $xc 1 8 0]
    set x7 [finger_x $xc 1 8 7]
    R metal1 [expr {$x0 - 0.4}] [expr {$yA + 7.66}] [expr {$x7 + 0.4}] [expr {$yA + 7.89}]
    R metal1 [expr {$xc - 0.2}] [expr {$yA + 7.66}] [expr {$xc + 0.2}] 23.0
    V1 $xc 22.75
    R metal2 [stripe_x $xc 1 8 0] [expr {$yA - 6.5}] [stripe_x $xc 1 8 8] [expr {$yA - 4.5}]
    R metal2 [stripe_x $xc 1 8 [expr {$side < 0 ? 0 : 8}]] [expr {$yA + 3.0}] [expr {$cr - 0.3 * $side}] [expr {$yA + 5.0}]
    V2 $cr [expr {$yA + 4.0}]
    R metal3 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] [expr {$yA - 4.5}]
    V2 $xc [expr {$yA - 5.5}]
    V3 $xc 2.0

    # follower in its own p-well pocket in deep n-well
    set m2 [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.3 nf 16 guard 1 viagl 100 viagr 100 botc 0]
    place $m2 $xc [expr {$yB + 0.155}]
    R dnwell [expr {$xc - 6.93}] [expr {$yB - 7.43}] [expr {$xc + 6.93}] [expr {$yB + 7.43}]
    R nwell [expr {$xc - 7.33}] [expr {$yB - 7.83}] [expr {$xc + 7.33}] [expr {$yB - 6.4}]
    R nwell [expr {$xc - 7.33}] [expr {$yB + 6.4}] [expr {$xc + 7.33}] [expr {$yB + 7.83}]
    R nwell [expr {$xc - 7.33}] [expr {$yB - 7.83}] [expr {$xc - 5.9}] [expr {$yB + 7.83}]
    R nwell [expr {$xc + 5.9}] [expr {$yB - 7.83}] [expr {$xc + 7.33}] [expr {$yB + 7.83}]
    set outer [mirror $side 33.4]
    tap n [expr {$xc - 6.6}] [expr {$yB + 6.75}] [expr {$xc + 6.6}] [expr {$yB + 7.35}]
    for {set i 0} {$i <= 16} {incr i} {
        set x [stripe_x $xc 0.3 16 $i]
        if {$i % 2 == 0} {
            stripe_via $x [expr {$yB + 1.0}] [expr {$yB + 3.0}]
        } else {
            stripe_via $x [expr {$yB - 4.5}] [expr {$yB - 2.5}]
        }
    }
    R metal1 [finger_x $xc 0.3 16 0] [expr {$yB + 5.16}] [finger_x $xc 0.3 16 15] [expr {$yB + 5.39}]
    R metal1 [expr {$xc - 0.2}] [expr {$yB + 5.16}] [expr {$xc + 0.2}] [expr {$yB + 6.0}]
    V1 $xc [expr {$yB + 5.8}]
    R metal2 $xc [expr {$yB + 5.6}] $cd [expr {$yB + 6.0}]
    V2 $cd [expr {$yB + 5.8}]
    # drains up the outer side to the ring tap and on to the bus
    R metal2 [stripe_x $xc 0.3 16 [expr {$side < 0 ? 16 : 0}]] [expr {$yB - 4.5}] $outer [expr {$yB - 2.5}]
    R metal2 [expr {$outer - 0.2}] [expr {$yB - 4.5}] [expr {$outer + 0.2}] [expr {$yB + 7.35}]
    V1 $outer [expr {$yB + 7.05}]
    V2 $outer [expr {$yB + 7.05}]
    R metal3 [expr {$outer - 0.3}] [expr {$yB + 6.8}] [expr {$outer + 0.3}] $yBus
    V3 $outer $yBus
    # sources, body and the feedback resistor on one bar
    R metal2 [stripe_x $xc 0.3 16 [expr {$side < 0 ? 0 : 16}]] [expr {$yB + 1.0}] [expr {$xc - 6.2 * $side}] [expr {$yB + 3.0}]
    V1 [expr {$xc - 5.29 * $side}] [expr {$yB + 2.0}]
    V2 $cr [expr {$yB + 2.0}]
    R metal2 [expr {$xc - 6.2 * $side}] [expr {$yB + 1.6}] [mirror $side 0.45] [expr {$yB + 2.3}]

    # feedback resistor heads: main wires and the light-detect taps' own wires
    set xf [mirror $side 0.945]
    R via1 [expr {$xf - 0.5}] [expr {$yB + 1.6}] [expr {$xf + 0.5}] [expr {$yB + 2.3}]
    R via1 [expr {$xf - 0.5}] [expr {$yB - 2.3}] [expr {$xf + 0.5}] [expr {$yB - 1.6}]
    R metal2 [mirror $side 0.45] [expr {$yB - 2.3}] [expr {$cg + 0.3 * $side}] [expr {$yB - 1.6}]
    V2 $cg [expr {$yB - 1.95}]
    set xt [mirror $side 1.2]
    V1 $xt [expr {$yB + 3.2}]
    V2 $xt [expr {$yB + 3.2}]
    R metal3 [expr {$xt - 0.2}] [expr {$yB + 3.0}] [expr {$xt + 0.2}] 59.7
    V3 $xt 59.7
    V1 $xt [expr {$yB - 3.2}]
    V2 $xt [expr {$yB - 3.2}]
    R metal3 [expr {$xt - 0.2}] 6.7 [expr {$xt + 0.2}] [expr {$yB - 3.0}]
    V3 $xt 6.7

    # dummy resistors shorted end to end and tied to vss by the inner strap
    set xdum [mirror $side 2.835]
    R metal1 [expr {$xdum + 0.355 * $side}] [expr {$yB - 3.62}] [expr {$xdum + 0.655 * $side}] [expr {$yB + 3.62}]
    set xv [mirror $side 4.0]
    R metal3 [expr {$xv - 0.3}] [expr {$yA - 2.6}] [expr {$xv + 0.3}] [expr {$yB - 3.1}]
    V2 $xv [expr {$yB - 3.3}]
    R metal2 $xv [expr {$yB - 3.485}] [mirror $side 2.83] [expr {$yB - 3.115}]
    V1 [mirror $side 3.0] [expr {$yB - 3.3}]

    # light-detect taps, 4 segments of 8.75 um in series each, heads 1 um beyond the body
    set tap [device sky130_fd_pr__res_high_po_0p35 l 8.75 nx 4 guard 0]
    set head 5.375
    foreach {block xb start} [list o [mirror $side 50.0] 59.7 i [mirror $side 57.35] 6.7] {
        # o hangs from the top edge and i stands on the bottom one, as the longer chains did
        set yb [expr {$block eq "o" ? 59.0 - $head : 7.0 + $head}]
        place $tap $xb $yb
        set ends {}
        for {set j 0} {$j < 4} {incr j} {
            lappend ends [expr {$xb + $side * ($j - 1.5) * 0.83}]
        }
        # the chain starts at the segment nearest R_F and ends on the same edge
        set starttop [expr {$block eq "o"}]
        for {set j 0} {$j < 3} {incr j} {
            set top [expr {($j % 2 == 1) == $starttop}]
            set y [expr {$top ? $yb + $head : $yb - $head}]
            set xa [lindex $ends $j]
            set xz [lindex $ends [expr {$j + 1}]]
            R metal1 [expr {min($xa, $xz) - 0.125}] [expr {$y - 0.6}] [expr {max($xa, $xz) + 0.125}] [expr {$y + 0.6}]
        }
        set first [lindex $ends 0]
        stack $first $start
        R metal4 $xt [expr {$start - 0.3}] $first [expr {$start + 0.3}]
        set last [lindex $ends 3]
        if {$side < 0} {
            set ylab [expr {$block eq "o" ? 59.7 : 6.3}]
            pin tap$block metal1 [expr {$last - 0.125}] [expr {$ylab - 0.2}] [expr {$last + 0.125}] [expr {$ylab + 0.2}]
        }
    }

    # output column meets the load bar
    set yd [expr {$side < 0 ? $yC - 2.9 : $yC - 0.3}]
    V2 $cd $yd
    pin $outn metal3 [expr {$cd - 0.3}] [expr {$yB + 8.0}] [expr {$cd + 0.3}] [expr {$yB + 9.0}]
}

# feedback resistors side by side between dummies
set rf [device sky130_fd_pr__res_high_po_1p41 l 3.14 nx 4 guard 0]
place $rf 0 $yB

# nbias to both follower sinks
R metal2 -27.2 22.5 27.2 23.0

# load array: 84 fingers, ABBA units, a dummy unit at each end
set load [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 84 guard 0]
place $load 0 $yC
R nwell -34.2 [expr {$yC - 6.0}] 34.2 [expr {$yC + 7.5}]
tap n -33.0 [expr {$yC + 6.3}] 33.0 [expr {$yC + 6.8}]
set units {}
for {set k 0} {$k < 40} {incr k} {lappend units [expr {($k % 4 == 0 || $k % 4 == 3) ? "s" : "r"}]}
set units [concat d $units d]
set lbars {vdd {2.0 4.0} s {-3.8 -2.0} r {-1.2 0.6}}
for {set i 0} {$i <= 84} {incr i 2} {
    stripe_via [stripe_x 0 0.5 84 $i] [expr {$yC + 2.0}] [expr {$yC + 4.0}]
}
for {set u 0} {$u < 42} {incr u} {
    set net [lindex $units $u]
    if {$net eq "d"} {set net vdd}
    lassign [dict get $lbars $net] b1 b2
    stripe_via [stripe_x 0 0.5 84 [expr {2 * $u + 1}]] [expr {$yC + $b1}] [expr {$yC + $b2}]
}
foreach {net b1 b2} {vdd 2.0 4.0 s -3.8 -2.0 r -1.2 0.6} {
    R metal2 -33.2 [expr {$yC + $b1}] 33.2 [expr {$yC + $b2}]
}

# gate bars under the array: pfilt for the signal units, pfiltr for the reference units
set yGs [expr {$yC - 5.32}]
set yGr [expr {$yC - 6.175}]
for {set u 1} {$u < 41} {incr u} {
    foreach f [list [expr {2 * $u}] [expr {2 * $u + 1}]] {
        set x [finger_x 0 0.5 84 $f]
        if {[lindex $units $u] eq "s"} {
            V1 $x $yGs
        } else {
            R metal1 [expr {$x - 0.145}] [expr {$yC - 6.345}] [expr {$x + 0.145}] [expr {$yC - 5.205}]
            R via1 [expr {$x - 0.13}] [expr {$yC - 6.325}] [expr {$x + 0.13}] [expr {$yC - 6.025}]
        }
    }
}
set xGate [expr {[finger_x 0 0.5 84 2] - 0.3}]
foreach side {-1 1} {
    # dummy gates to the end stripe
    set xs [stripe_x 0 0.5 84 [expr {$side < 0 ? 0 : 84}]]
    set xp [finger_x 0 0.5 84 [expr {$side < 0 ? 1 : 82}]]
    R metal1 [expr {$xs - 0.115 * -$side}] [expr {$yC + 5.205}] [expr {$xp + 0.23 * -$side}] [expr {$yC + 5.435}]
    R metal1 [expr {$xs - 0.115}] [expr {$yC + 4.9}] [expr {$xs + 0.115}] [expr {$yC + 5.435}]
}
foreach x {-28 -16 -3 3 16 28} {
    R metal2 [expr {$x - 0.2}] [expr {$yC + 2.0}] [expr {$x + 0.2}] [expr {$yC + 6.8}]
    stack $x [expr {$yC + 6.55}]
}

# pfilt down to its gate bar, nfilt down to the sinks' line
R metal3 11.8 [expr {$yGs - 0.2}] 12.2 77.2
V2 12.0 $yGs
V3 12.0 77.0
R metal3 13.8 22.5 14.2 75.2
V3 14.0 75.0
V2 14.0 22.75

# ---------------------------------------------------------------- sleep switches

# The reference loads' switch stands beside the array in its n-well, with the pull-up and the
# awake inverter beyond it and the inverter's nfet under the well.
set xSw 39.2
set xPu 42.6
set xAw 44.6
set yAwp 55.6
set yAwn 43.6
R nwell 34.2 [expr {$yC - 6.0}] 46.0 [expr {$yC + 7.5}]
tap n 36.6 [expr {$yC + 6.3}] 45.8 [expr {$yC + 6.8}]
stack 37.2 [expr {$yC + 6.55}]

# gate bars out to the switch: pfilt up to its source bar, pfiltr past it to the drain bar
R metal2 $xGate [expr {$yGs - 0.175}] 36.7 [expr {$yGs + 0.175}]
R metal2 $xGate [expr {$yGr - 0.2}] 41.7 [expr {$yGr + 0.2}]
R metal2 36.3 [expr {$yGs - 0.175}] 36.7 [expr {$yC - 2.0}]
R metal2 41.3 [expr {$yGr - 0.2}] 41.7 [expr {$yC + 0.5}]

# switch: sources on pfilt, drains on pfiltr
place [device sky130_fd_pr__pfet_01v8 w 10 l 0.15 nf 4 guard 0] $xSw $yC
for {set i 0} {$i <= 4} {incr i} {
    set x [stripe_x $xSw 0.15 4 $i]
    if {$i % 2 == 0} {
        stripe_via $x [expr {$yC - 3.0}] [expr {$yC - 2.0}]
    } else {
        stripe_via $x [expr {$yC - 0.5}] [expr {$yC + 0.5}]
    }
}
R metal2 36.3 [expr {$yC - 3.0}] 40.3 [expr {$yC - 2.0}]
R metal2 38.6 [expr {$yC - 0.5}] $xPu [expr {$yC + 0.5}]
# gate contacts alternate top and bottom, joined round the right side
set xLoop 40.75
R metal1 [expr {[finger_x $xSw 0.15 4 1] - 0.145}] [expr {$yC + 5.205}] [expr {$xLoop + 0.15}] [expr {$yC + 5.435}]
R metal1 [expr {[finger_x $xSw 0.15 4 0] - 0.145}] [expr {$yC - 5.435}] [expr {$xLoop + 0.15}] [expr {$yC - 5.205}]
R metal1 [expr {$xLoop - 0.15}] [expr {$yC - 5.435}] [expr {$xLoop + 0.15}] [expr {$yC + 5.435}]

# pull-up: drain in the pfiltr bar, source up to the well tap
place [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0] $xPu [expr {$yC - 0.18}]
V1v [stripe_x $xPu 0.15 1 0] $yC
set x [stripe_x $xPu 0.15 1 1]
R metal1 [expr {$x - 0.145}] $yC [expr {$x + 0.145}] [expr {$yC + 6.5}]

# awake inverter, its gate joined to the pull-up's
place [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0] $xAw [expr {$yAwp - 0.18}]
place [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0] $xAw [expr {$yAwn + 0.155}]
set xSource [stripe_x $xAw 0.15 1 0]
set xDrain [stripe_x $xAw 0.15 1 1]
R metal1 [expr {$xSource - 0.145}] $yAwp [expr {$xSource + 0.145}] [expr {$yC + 6.5}]
R metal1 36.0 [expr {$yAwn - 0.15}] [expr {$xSource + 0.145}] [expr {$yAwn + 0.15}]
tap p 42.6 [expr {$yAwn - 0.25}] 43.6 [expr {$yAwn + 0.25}]
set yGateP [expr {$yAwp - [pad_y p 0.84]}]
set yGateN [expr {$yAwn + [pad_y n 0.42]}]
set yAwake [expr {$yC - [pad_y p 0.42]}]
R metal1 [expr {$xAw - 0.115}] $yGateN [expr {$xAw + 0.115}] $yGateP
R metal1 $xPu [expr {$yAwake - 0.115}] 45.85 [expr {$yAwake + 0.115}]

# awakeb to the switch's gates and down to the reference pull-down
V1v $xDrain $yAwp
V1v $xDrain $yAwn
R metal2 [expr {$xDrain - 0.1}] 24.8 [expr {$xDrain + 0.1}] $yAwp
R metal2 $xLoop [expr {$yC + 2.3}] [expr {$xDrain + 0.1}] [expr {$yC + 2.7}]
V1 $xLoop [expr {$yC + 2.5}]

# Pull-down on outr and its idle twin on outs, mirrored just outside the ring. Both drains take the
# same metal2 run to their output column.
set yOff 24.0
foreach side {-1 1} {
    set xo [mirror $side 38.0]
    place [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0] $xo [expr {$yOff + 0.155}]
    set xs [mirror $side 37.78]
    set xd [mirror $side 38.22]
    set xg [mirror $side 38.82]
    R metal1 [mirror $side 36.0] [expr {$yOff - 0.15}] [expr {$xs + 0.145 * $side}] [expr {$yOff + 0.15}]
    V1v $xd $yOff
    R metal2 [mirror $side 19.1] [expr {$yOff - 0.2}] [expr {$xd + 0.13 * $side}] [expr {$yOff + 0.2}]
    V2 [mirror $side 19.3] $yOff
    set yp [expr {$yOff + [pad_y n 0.42]}]
    R metal1 $xo [expr {$yp - 0.115}] [expr {$xg + 0.115 * $side}] [expr {$yp + 0.115}]
    R metal1 [expr {$xg - 0.115}] [expr {$yp - 0.115}] [expr {$xg + 0.115}] [expr {$yOff + 1.25}]
    if {$side > 0} {
        V1v $xg [expr {$yOff + 1.0}]
        R metal2 [expr {$xg - 0.13}] [expr {$yOff + 0.8}] [expr {$xDrain + 0.1}] [expr {$yOff + 1.2}]
    } else {
        R metal1 [mirror $side 36.0] [expr {$yOff + 0.95}] $xg [expr {$yOff + 1.25}]
    }
}

# ---------------------------------------------------------------- bias and op-amp

# channel tracks on metal3, one net each
set nets {vss ibop tail d1 d2 opinn opinp ctl s6 s5 enop enoutb enbo en awake cz ibtia pb enbb vdd}
set track [dict create]
set y $yTrack
foreach net $nets {
    dict set track $net $y
    set y [expr {$y + 1.0}]
}
proc ty {net} {global track; dict get $track $net}
set xTrackLeft -70.0
set xTrackRight 10.8
foreach net $nets {
    R metal3 $xTrackLeft [expr {[ty $net] - 0.2}] $xTrackRight [expr {[ty $net] + 0.2}]
}
R metal3 -74.4 [expr {[ty vss] - 0.2}] $xTrackLeft [expr {[ty vss] + 0.2}]
V3 -74.2 [ty vss]
R metal3 -72.5 [expr {[ty vdd] - 0.2}] $xTrackLeft [expr {[ty vdd] + 0.2}]
V3 -72.3 [ty vdd]
V4 -72.3 [ty vdd]
foreach {net} {en awake enop ibtia ibop opinp opinn ctl} {
    pin $net metal3 [expr {$xTrackLeft + 0.5}] [expr {[ty $net] - 0.2}] [expr {$xTrackLeft + 1.5}] [expr {[ty $net] + 0.2}]
}

# awake on past the filters and down to the inverter beside the load array
set xAwake 45.6
R metal3 $xTrackRight [expr {[ty awake] - 0.2}] [expr {$xAwake + 0.2}] [expr {[ty awake] + 0.2}]
R metal3 [expr {$xAwake - 0.2}] [expr {$yAwake - 0.2}] [expr {$xAwake + 0.2}] [ty awake]
V1 $xAwake $yAwake
V2 $xAwake $yAwake

# a terminal to its track: metal2 up from an nfet or down from a pfet
set taken {}
proc to_track {x y net} {
    global taken
    set yt [ty $net]
    R metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $yt
    V1v $x $y
    V2 $x $yt
    if {$y < $yt} {lappend taken [list $x $yt]}
}

# pfet columns must miss every nfet column, since both cross the channel on metal2
proc clear {columns} {
    global taken
    foreach {x net} $columns {
        foreach t $taken {
            lassign $t xt yt
            if {abs($x - $xt) < 0.7 && $yt > [ty $net]} {return 0}
        }
    }
    return 1
}

# a MOS in the nfet or pfet row from xleft: stripe nets from left to right, one gate net or one a finger
proc row_device {type dev w l nf xleft nets gate args} {
    global yD1 yD2
    while 1 {
        set x [expr {$xleft + $nf / 2.0 * [pitch $l $nf] + 0.4}]
        set xg [expr {[stripe_x $x $l $nf $nf] + 0.6}]
        set columns {}
        for {set i 0} {$i <= $nf} {incr i} {lappend columns [stripe_x $x $l $nf $i] [lindex $nets $i]}
        if {[llength $gate] == 1} {
            lappend columns $xg $gate
        } else {
            for {set f 0} {$f < $nf} {incr f} {lappend columns [finger_x $x $l $nf $f] [lindex $gate $f]}
        }
        if {$type eq "n" || [clear $columns]} break
        set xleft [expr {$xleft + 0.1}]
    }
    set yc [expr {$type eq "n" ? $yD1 : $yD2}]
    set dir [expr {$type eq "n" ? 1 : -1}]
    # without the far-side contacts the generator shifts the device (0.155 um for nfets, 0.18 um for pfets)
    set unused [expr {$type eq "n" ? "botc" : "topc"}]
    place [device $dev w $w l $l nf $nf guard 0 $unused 0 {*}$args] $x [expr {$yc + ($type eq "n" ? 0.155 : -0.18)}]
    set reach [expr {$w / 2.0 > 0.25 ? $w / 2.0 - 0.2 : 0.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [stripe_x $x $l $nf $i]
        to_track $xs [expr {$yc + $dir * $reach}] [lindex $nets $i]
    }
    set yp [expr {$yc + $dir * [pad_y $type $w]}]
    if {[llength $gate] == 1} {
        R metal1 [finger_x $x $l $nf 0] [expr {$yp - 0.115}] $xg [expr {$yp + 0.115}]
        to_track $xg $yp $gate
    } else {
        for {set f 0} {$f < $nf} {incr f} {
            to_track [finger_x $x $l $nf $f] $yp [lindex $gate $f]
        }
    }
    return [expr {$xg + 0.9}]
}

# a dummy: every terminal on the rail
proc row_dummy {type dev w l xleft rail} {
    global yD1 yD2
    while 1 {
        set x [expr {$xleft + [pitch $l 1] / 2.0 + 0.4}]
        if {$type eq "n" || [clear [list [stripe_x $x $l 1 1] $rail]]} break
        set xleft [expr {$xleft + 0.1}]
    }
    set yc [expr {$type eq "n" ? $yD1 : $yD2}]
    set dir [expr {$type eq "n" ? 1 : -1}]
    set unused [expr {$type eq "n" ? "botc" : "topc"}]
    place [device $dev w $w l $l nf 1 guard 0 $unused 0] $x [expr {$yc + ($type eq "n" ? 0.155 : -0.18)}]
    set yp [expr {$yc + $dir * [pad_y $type $w]}]
    set x1 [expr {[stripe_x $x $l 1 0] - 0.115}]
    set x2 [expr {[stripe_x $x $l 1 1] + 0.115}]
    R metal1 $x1 [expr {$yc + $dir * ($w / 2.0 - 0.3)}] $x2 [expr {$yp + 0.115 * $dir}]
    to_track [stripe_x $x $l 1 1] [expr {$yc + $dir * ($w / 2.0 - 0.2)}] $rail
    return [expr {$x2 + 1.0}]
}

# a stripe to its track: metal2 up from a via along the stripe
proc stripe_strap {x y net} {
    global taken
    set yt [ty $net]
    R metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $yt
    V1 $x $y
    V2 $x $yt
    lappend taken [list $x $yt]
}

# The input pair is drawn as two columns of nf=2 cells turned by 90 degrees, so that both
# quad rows fit the nfet row's height. Each column shares its tail stripe between a half of each
# device, with A (d1, opinn) over B on the left and B (d2, opinp) over A on the right.
proc quad {xleft} {
    global yD1
    set pair [device sky130_fd_pr__nfet_01v8 w 13 l 2 nf 2 guard 0]
    set dummy [device sky130_fd_pr__nfet_01v8 w 13 l 2 nf 1 guard 0]
    set yq $yD1
    set xl [expr {$xleft + 7.4}]
    set xr [expr {$xl + 14.5}]
    foreach {xc s top bottom upper lower} [list $xl -1 d1 d2 opinn opinp $xr 1 d2 d1 opinp opinn] {
        place $pair $xc $yq 90
        stripe_strap [expr {$xc + 4.0 * $s}] [expr {$yq + 2.29}] $top
        stripe_strap [expr {$xc + 1.0 * $s}] $yq tail
        stripe_strap [expr {$xc - 2.0 * $s}] [expr {$yq - 2.29}] $bottom
        # gates from the outer end for the upper finger, the inner end for the lower
        to_track [expr {$xc + 6.775 * $s}] [expr {$yq + 1.145}] $upper
        to_track [expr {$xc - 6.775 * $s}] [expr {$yq - 1.145}] $lower

        # dummy rows above and below, every terminal on vss
        foreach yd [list [expr {$yq + 4.175}] [expr {$yq - 4.175}]] {
            place $dummy $xc $yd 90
            foreach e {-1 1} {
                R metal1 [expr {$xc + 6.40 * $e}] [expr {$yd - 1.26}] [expr {$xc + 6.89 * $e}] [expr {$yd + 1.26}]
            }
        }
        # top dummy to the vss track, bottom dummy to the tap strip
        stripe_strap [expr {$xc - 4.5 * $s}] [expr {$yq + 5.32}] vss
        foreach e {-1 1} {
            R metal1 [expr {$xc + 6.40 * $e}] 64.6 [expr {$xc + 6.89 * $e}] [expr {$yq - 4.175}]
        }
    }
    return [expr {$xr + 7.4}]
}

# nfet row: substrate tap strip below, tied to vss at the left end
tap p -70.0 64.5 8.0 65.0
to_track -69.5 64.75 vss

set x -69.0
# bias: reference diode, its mirror, enable
set x [row_device n sky130_fd_pr__nfet_01v8 8 1 1 $x {ibtia vss} ibtia]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 8 1 1 $x {pb vss} ibtia]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 1 0.15 1 $x {ibtia vss} enbb]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x {enbb vss} en]
set x [expr {$x + 0.6}]
# op-amp: bias and tail
set x [row_device n sky130_fd_pr__nfet_01v8 4 2 1 $x {ibop vss} ibop]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 4 2 1 $x {tail vss} ibop]
set x [expr {$x + 0.6}]
# input pair, cross-coupled quad
set x [quad $x]
set x [expr {$x + 0.6}]
# second stage sink and the switches
set x [row_device n sky130_fd_pr__nfet_01v8 8 2 2 $x {s6 ctl s6} ibop]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 4 0.15 1 $x {s6 vss} enop]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x {enoutb vss} enop]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x {ibop vss} enbo]
set x [expr {$x + 0.6}]
set x [row_device n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x {enbo vss} awake]
puts "nfet row ends at $x"

# pfet row: one n-well, tap strip above, tied to vdd at the left end
R nwell -71.0 [expr {$yD2 - 7.0}] 9.0 [expr {$yD2 + 7.6}]
tap n -70.0 [expr {$yD2 + 6.6}] 8.0 [expr {$yD2 + 7.1}]
to_track -69.5 [expr {$yD2 + 6.85}] vdd

set x -68.0
set x [row_device p sky130_fd_pr__pfet_01v8_lvt 10 0.5 1 $x {pb vdd} pb]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 1 0.15 1 $x {pb vdd} en]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 0.84 0.15 1 $x {enbb vdd} en]
set x [expr {$x + 3.0}]
# second stage and its switch
set x [row_device p sky130_fd_pr__pfet_01v8_lvt 8 1 8 $x {s5 ctl s5 ctl s5 ctl s5 ctl s5} d2]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 8 0.15 1 $x {s5 vdd} enoutb]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 0.84 0.15 1 $x {enoutb vdd} enop]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 0.42 0.15 1 $x {d2 vdd} awake]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8 0.84 0.15 1 $x {enbo vdd} awake]
set x [expr {$x + 1.0}]
# The long mirror sits at the row's end: ahead of the second stage it pushed that stage's
# columns past the nfet columns' gaps and the row past the uplinks at x = 8.2.
# mirror ABBA with dummies
set x [row_dummy p sky130_fd_pr__pfet_01v8_lvt 10 4 $x vdd]
set x [expr {$x + 1.0}]
set x [row_device p sky130_fd_pr__pfet_01v8_lvt 10 4 4 $x {d1 vdd d2 vdd d1} d1]
set x [expr {$x + 1.0}]
set x [row_dummy p sky130_fd_pr__pfet_01v8_lvt 10 4 $x vdd]
puts "pfet row ends at $x"

# ---------------------------------------------------------------- bias filters and compensation

# filter resistors, 8 segments of 25 um each, start and end on the top edge
set filter [device sky130_fd_pr__res_high_po_0p35 l 25 nx 8 guard 0]
set yR 95.0
set yRtop [expr {$yR + 13.5}]
foreach {xr from to} {22.0 pb pfilt 32.0 ibtia nfilt} {
    place $filter $xr $yR
    set ends {}
    for {set j 0} {$j < 8} {incr j} {lappend ends [expr {$xr + ($j - 3.5) * 0.83}]}
    for {set j 0} {$j < 7} {incr j} {
        set y [expr {$j % 2 == 0 ? $yR - 13.5 : $yRtop}]
        R metal1 [expr {[lindex $ends $j] - 0.125}] [expr {$y - 0.6}] [expr {[lindex $ends [expr {$j + 1}]] + 0.125}] [expr {$y + 0.6}]
    }
    # start from the channel on metal2
    set xs [lindex $ends 0]
    V2 10.4 [ty $from]
    R metal2 10.4 [expr {[ty $from] - 0.2}] $xs [expr {[ty $from] + 0.2}]
    R metal2 [expr {$xs - 0.13}] [ty $from] [expr {$xs + 0.13}] [expr {$yRtop + 0.5}]
    V1 $xs [expr {$yRtop + 0.5}]
    set end($to) [lindex $ends 7]
    stack $end($to) [expr {$yRtop + 0.5}]
}

# pfilt and nfilt on metal4 from the TIA columns to the resistors and capacitors
set yEnd [expr {$yRtop + 0.5}]
R metal4 11.8 76.8 26.2 77.2
R metal4 25.8 76.8 26.2 [expr {$yEnd + 6.0}]
R metal4 $end(pfilt) [expr {$yEnd - 0.2}] 26.2 [expr {$yEnd + 0.2}]
R metal4 15.8 [expr {$yEnd + 5.6}] 26.2 [expr {$yEnd + 6.0}]
R metal4 15.8 [expr {$yEnd + 5.6}] 16.2 [expr {$yMim - 10.0}]
R metal4 13.8 74.8 36.2 75.2
R metal4 35.8 74.8 36.2 [expr {$yMim - 10.0}]
R metal4 $end(nfilt) [expr {$yEnd - 0.2}] 36.2 [expr {$yEnd + 0.2}]

# bias filter capacitors
set cbias [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
place $cbias 8.0 $yMim
place $cbias 46.0 $yMim
# bottom plates: cfp to the vdd rail, cfn to the vss spine
R metal4 23.43 [expr {$yMim + 14.0}] 23.91 [expr {$yTop + 0.5}]
R metal4 61.43 [expr {$yMim - 0.5}] 73.6 [expr {$yMim + 0.5}]

# Miller capacitor, two columns of two 25 um units, bottom plates abutting on metal3
set cmiller [device sky130_fd_pr__cap_mim_m3_1 w 25 l 25 ny 2]
set xcc -56.0
place $cmiller $xcc $yMim
place $cmiller [expr {$xcc + 27.2}] $yMim
R metal3 [expr {$xcc + 13.3}] [expr {$yMim - 26.0}] [expr {$xcc + 13.9}] [expr {$yMim + 26.0}]
foreach x [list $xcc [expr {$xcc + 27.2}]] {
    R metal4 [expr {$x - 0.99}] [expr {$yMim + 26.0}] [expr {$x - 0.47}] [expr {$yMim + 27.5}]
}
R metal4 [expr {$xcc - 0.99}] [expr {$yMim + 27.0}] -11.8 [expr {$yMim + 27.5}]

# nulling resistor between d2 and the Miller capacitor's top plate
set rzero [device sky130_fd_pr__res_high_po_0p69 l 6 guard 0]
set yZ 124.0
place $rzero -12.0 $yZ
stack -12.0 [expr {$yZ + 4.0}]
R metal4 -12.2 [expr {$yZ + 3.8}] -11.8 [expr {$yMim + 27.5}]

# d2 and ctl up past the pfet row
proc uplink {x y net} {
    set yt [ty $net]
    V2 $x $yt
    R metal2 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $y
}
uplink 8.2 116.0 ctl
R metal2 -43.1 115.8 8.4 116.2
V2 -42.83 116.0
sq metal3 -42.83 116.0 0.25
V3 -42.83 116.0
R metal4 -43.09 115.8 -42.57 [expr {$yMim - 26.0}]
uplink 9.2 117.5 d2
R metal2 -12.2 117.3 9.4 117.7
R metal2 -12.2 117.3 -11.8 [expr {$yZ - 4.0}]
V1 -12.0 [expr {$yZ - 4.0}]

# supplies
pin vss metal4 -10.0 0.5 10.0 3.5
pin vdd metal4 -10.0 [expr {$yTop + 0.5}] 10.0 [expr {$yTop + 3.5}]

select top cell
puts "rx_core bbox [box values]"
gds write rx_core
quit -noprompt
