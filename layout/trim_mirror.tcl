set ND 243  ;# iref diode fingers, equal to ND in xschem/leaves.tcl
set NF 173  ;# fixed leg fingers
set NR 82   ;# ratio diode fingers

drc off
snap internal
load trim_mirror -silent

set device_options {}
source [file join [file dirname [info script]] devices.tcl]

# Joins the top gate contacts of all fingers (nfet; p adds the pfet's wider gap)
proc bar {x y nf l w {p 0}} {
    set lift [expr {$p ? 0.045 : 0}]
    rect m1 [expr {[finger $x $nf $l 0] - $l / 2.0 + 0.02}] [expr {$y + $w / 2.0 + 0.16 + $lift}] \
        [expr {[finger $x $nf $l [expr {$nf - 1}]] + $l / 2.0 - 0.02}] [expr {$y + $w / 2.0 + 0.39 + $lift}]
}

# Tracks run in metal 2 over the diffusion of a row, track t at 0.46 um pitch
proc ty {y net} {expr {$y - 3.68 + 0.46 * [dict get $::tracks $net]}}
proc tie {x y net} {via1 $x [ty $y $net]}

# A metal 1 stub from the gate bar down over the gate to a track
proc gate {x y w net} {
    set t [ty $y $net]
    rect m1 [expr {$x - 0.085}] $t [expr {$x + 0.085}] [expr {$y + $w / 2.0 + 0.2}]
    via1 $x $t
}

# Runs the row's tracks from x1 to their spines in the channel
proc runs {y x1} {
    dict for {net t} $::tracks {
        set yt [ty $y $net]
        if {[info exists ::spine($net)]} {
            set x2 [expr {$::spine($net) + 0.185}]
            via2 $::spine($net) $yt
        } else {
            set x2 $::rowend
        }
        rect m2 $x1 [expr {$yt - 0.14}] $x2 [expr {$yt + 0.14}]
    }
}

# DEVICES
set unit [generate nfet_g5v0d10v5 w 8 l 4 nf 2 botc 0]
set half [generate nfet_g5v0d10v5 w 8 l 4 nf 1 botc 0]

# FLOORPLAN
set slot 9.2                       ;# unit pitch, 0.33 um of field between diffusions
set columns 21                     ;# slots in a row, with a dummy unit at each end
set pitch 9.6                      ;# row pitch with the tap strip between rows
set bus {0.185 1.685}              ;# vssa bus on the left edge
set x0 [expr {[lindex $bus 1] + 0.9 + 4.6}]  ;# first dummy's centre
set rowend [expr {$x0 + ($columns + 1) * $slot + 4.6}]
set channel [expr {$rowend + 1.0}]
set ybase 72.0                     ;# centre of the lowest tops row

set spines {
    vssa ni nf ng0 ng1 ng2 ng3 ng4 iref bg0 bg1 bg2 bg3 bg4 nrd nu0 nu1 nu2 nu3 rsrc
    dr0 dr1 dr2 dr3 gsum q snk_ref src_ref vdda
}
set i 0
foreach net $spines {
    set spine($net) [expr {$channel + 0.4 + 0.8 * $i}]
    incr i
}
set pside [expr {$channel + 0.8 * [llength $spines] + 1.5}]

# COMMON CENTROID
# Pairs of slots go to the groups in turn, each as evenly spread over the first half of the
# array as the others (spare slots too), and every slot's point mirror through the centre
# takes the same group.
proc interleave {rows columns fixed groups} {
    set n [expr {$rows * $columns}]
    set free {}
    for {set s 0} {$s < $n / 2} {incr s} {
        if {![dict exists $fixed $s]} {lappend free $s}
    }
    set spare [llength $free]
    foreach {group pairs} $groups {incr spare -$pairs}
    lappend groups filler $spare
    set slots $fixed
    set placed [dict create]
    set k 0
    foreach s $free {
        incr k
        set most -1e9
        foreach {group pairs} $groups {
            set done [expr {[dict exists $placed $group] ? [dict get $placed $group] : 0}]
            set need [expr {double($pairs) * $k / [llength $free] - $done}]
            if {$done < $pairs && $need > $most} {
                set best $group
                set most $need
            }
        }
        dict incr placed $best
        dict set slots $s $best
        dict set slots [expr {$n - 1 - $s}] $best
    }
    return $slots
}

# Slot contents: fingers, drain, gate
array set content {
    MI {2 ni iref}  MIh {1 ni iref}  MID {2 ni vssa}  MF {2 nf iref}  MFh {1 nf iref}
    MG0 {2 ng0 bg0}  MG1 {2 ng1 bg1}  MG2 {2 ng2 bg2}  MG3 {2 ng3 bg3}  MG4 {2 ng4 bg4}
    MRD {2 nrd rsrc}  MRDh {1 nrd rsrc}
    MU0 {2 nu0 rsrc}  MU1 {2 nu1 rsrc}  MU2 {2 nu2 rsrc}  MU3 {2 nu3 rsrc}
    filler {2 vssa vssa}  dummy {2 vssa vssa}
}

# Bit 0 sits on the centre; the odd finger of the fixed leg (and of the diode) beside it.
set grows 13
set centre [expr {$grows * $columns / 2}]
set fixed [dict create $centre MG0 [expr {$centre + 1}] [expr {$NF % 2 ? "MFh" : "filler"}] \
    [expr {$centre - 1}] [expr {$ND % 2 ? "MIh" : "filler"}]]
set gain [interleave $grows $columns $fixed [list \
    MI [expr {$ND / 4}] MIh [expr {$ND / 2 % 2}] MID 12 MF [expr {$NF / 4}] MFh [expr {$NF / 2 % 2}] \
    MG1 1 MG2 2 MG3 4 MG4 8]]

set rrows 3
set centre [expr {$rrows * $columns / 2}]
set ratio [interleave $rrows $columns [dict create $centre MU0] [list \
    MRD [expr {$NR / 4}] MRDh [expr {$NR / 2 % 2}] MU1 1 MU2 2 MU3 4]]

# NMOS UNIT ARRAY
# Ratio rows at the bottom, beside the ratio tops; gain rows above.
proc unitrow {y kinds} {
    global unit half x0 slot
    set c 0
    foreach kind $kinds {
        set x [expr {$x0 + $c * $slot}]
        lassign $::content($kind) fingers drain gatenet
        if {$fingers == 2} {
            place $unit $x $y
            tie [expr {$x - 4.29}] $y vssa
            tie $x $y $drain
            tie [expr {$x + 4.29}] $y vssa
            bar $x $y 2 4 8
            gate [expr {$x - 2.145}] $y 8 $gatenet
        } else {
            place $half $x $y
            tie [expr {$x - 2.145}] $y vssa
            tie [expr {$x + 2.145}] $y $drain
            gate $x $y 8 $gatenet
        }
        incr c
    }
    runs $y [lindex $::bus 0]
    via1 [expr {[lindex $::bus 1] - 0.4}] [ty $y vssa]
    tap mvp [lindex $::bus 0] [expr {$y + 4.65}] [expr {$x + 4.6}] [expr {$y + 5.15}]
}

set yunit [expr {$ybase + 9.6 + 12.0}]
set tracks {vssa 0 nrd 1 nu0 2 nu1 3 nu2 4 nu3 5 rsrc 6}
for {set r 0} {$r < $rrows} {incr r} {
    set kinds dummy
    for {set c 0} {$c < $columns} {incr c} {lappend kinds [dict get $ratio [expr {$r * $columns + $c}]]}
    lappend kinds dummy
    unitrow [expr {$yunit + $r * $pitch}] $kinds
}
set tracks {vssa 0 ni 1 nf 2 ng0 3 ng1 4 ng2 5 ng3 6 ng4 7 iref 8 bg0 9 bg1 10 bg2 11 bg3 12 bg4 13}
for {set r 0} {$r < $grows} {incr r} {
    set kinds dummy
    for {set c 0} {$c < $columns} {incr c} {lappend kinds [dict get $gain [expr {$r * $columns + $c}]]}
    lappend kinds dummy
    unitrow [expr {$yunit + ($rrows + $r) * $pitch}] $kinds
}
set ytop [expr {$yunit + ($rrows + $grows - 1) * $pitch + 5.15}]
tap mvp [lindex $bus 0] [expr {$yunit - 5.15}] $rowend [expr {$yunit - 4.65}]
rect m1 [lindex $bus 0] 2.6 [lindex $bus 1] $ytop

# TOPS ROWS
# Each leg's low-Vt top is one device with the schematic's fingers, so the drain and source
# stripes that leak at 125 C come out as the schematic counts them. Sources on the even stripes.
proc toprow {y devices} {
    set x [expr {[lindex $::bus 1] + 1.0}]
    foreach {def nf l w source drain gatenet} $devices {
        set x [expr {$x + [span $nf $l] / 2.0}]
        place $def $x $y
        for {set j 0} {$j <= $nf} {incr j} {
            tie [stripe $x $nf $l $j] $y [expr {$j % 2 ? $drain : $source}]
        }
        bar $x $y $nf $l $w
        if {$gatenet eq $drain} {
            # diode: drain stripes run up into the gate bar
            for {set j 1} {$j <= $nf} {incr j 2} {
                set xs [stripe $x $nf $l $j]
                rect m1 [expr {$xs - 0.165}] [expr {$y + $w / 2.0 - 0.1}] [expr {$xs + 0.165}] [expr {$y + $w / 2.0 + 0.39}]
            }
        } else {
            gate [finger $x $nf $l 0] $y $w $gatenet
        }
        set x [expr {$x + [span $nf $l] / 2.0 + 0.4}]
    }
    runs $y [lindex $::bus 0]
    tap p [lindex $::bus 0] [expr {$y + 4.65}] $::rowend [expr {$y + 5.15}]
}

set diode [expr {$ND / 2 + 24}]
set devices {}
foreach nf [list [expr {$diode / 2}] [expr {$diode - $diode / 2}]] {
    lappend devices [generate nfet_01v8_lvt w 8 l 1 nf $nf botc 0] $nf 1 8 ni iref iref
}
for {set k 0} {$k < 4} {incr k} {
    set nf [expr {2 ** $k}]
    lappend devices [generate nfet_01v8_lvt w 4 l 0.5 nf $nf botc 0] $nf 0.5 4 nu$k dr$k rsrc
}
set tracks {ni 0 iref 1 nu0 4 nu1 5 nu2 6 nu3 7 rsrc 8 dr0 9 dr1 10 dr2 11 dr3 12}
toprow [expr {$ybase + 9.6}] $devices

set nf [expr {($NF + 1) / 2}]
set devices [list [generate nfet_01v8_lvt w 8 l 1 nf $nf botc 0] $nf 1 8 nf gsum iref]
for {set k 0} {$k < 5} {incr k} {
    set nf [expr {2 ** $k}]
    lappend devices [generate nfet_01v8_lvt w 8 l 1 nf $nf botc 0] $nf 1 8 ng$k gsum iref
}
set nf [expr {$NR / 2}]
lappend devices [generate nfet_01v8_lvt w 4 l 0.5 nf $nf botc 0] $nf 0.5 4 nrd rsrc rsrc
set tracks {nf 0 ng0 1 ng1 2 ng2 3 ng3 4 ng4 5 gsum 6 iref 7 nrd 8 rsrc 9}
toprow $ybase $devices
tap p [lindex $bus 0] [expr {$ybase - 5.15}] $rowend [expr {$ybase - 4.65}]

# PMOS REFERENCE LEGS
# One chain of four 6.5/17 fingers in series per finger of a leg (stripes vdda, n1, n2, n3, n4).
# MR's chain is in the middle, the other legs' chains are paired about it, a dummy chain at each end.
set chain [generate pfet_01v8_lvt w 6.5 l 17 nf 4 botc 0]
set xc [expr {$pside + 3.3 + 34.725}]
set ychain 57.0
set cpitch 8.1                      ;# room for a well tap strip between chains
set legs [interleave 1 23 {11 MR} {MP 3 MS 4 MQ 4}]
set leg {MP 0 MS 1 MQ 2 MR 3}
proc line {name k} {
    global xc leg
    set s [stripe $xc 4 17 $k]
    expr {$k == 4 ? $s + 1.2 + 0.8 * [dict get $leg $name] : $s - 1.2 - 0.8 * [dict get $leg $name]}
}
set vddabus [list [expr {$pside + 0.5}] [expr {$pside + 2.0}]]
for {set p 0} {$p < 25} {incr p} {
    set y [expr {$ychain + $p * $cpitch}]
    place $chain $xc $y
    bar $xc $y 4 17 6.5 1
    set s0 [stripe $xc 4 17 0]
    rect m1 [lindex $vddabus 1] [expr {$y - 0.2}] [expr {$s0 + 0.115}] [expr {$y + 0.2}]
    if {$p < 24} {
        tap n [lindex $vddabus 0] [expr {$y + 4.0}] [expr {[stripe $xc 4 17 4] + 0.3}] [expr {$y + 4.42}]
    }
    if {$p == 0 || $p == 24} {
        rect m1 [lindex $vddabus 1] [expr {$y - 0.2}] [expr {[stripe $xc 4 17 4] + 0.115}] [expr {$y + 0.2}]
        rect m1 [lindex $vddabus 1] [expr {$y + 3.455}] [expr {[finger $xc 4 17 0] - 8.48}] [expr {$y + 3.685}]
        continue
    }
    set name [dict get $legs [expr {$p - 1}]]
    lappend rows($name) $y
    for {set k 1} {$k <= 4} {incr k} {
        set s [stripe $xc 4 17 $k]
        set x [line $name $k]
        rect m1 [expr {min($s, $x) - 0.13}] [expr {$y - 0.16}] [expr {max($s, $x) + 0.13}] [expr {$y + 0.16}]
        via1 $x $y
    }
    via1 [expr {$xc + 8.0}] [expr {$y + 3.57}]
}
set ychaintop [expr {$ychain + 24 * $cpitch}]
tap n [lindex $vddabus 0] [expr {$ychain - 3.25}] [lindex $vddabus 1] [expr {$ychaintop + 3.8}]
rect nwell [expr {$pside + 0.2}] [expr {$ychain - 3.95}] [expr {$xc + 35.4}] [expr {$ychaintop + 4.1}]

# PMOS TOPS
# Self-cascode tops, each in its own well tied to its source; the reference pair in ABBA.
set yband 47.5
set band {gsum 0 MP 1 MS 2 MQ 3 MR 4 q 5 snk_ref 6 rsrc 7}
proc bandy {net} {expr {$::yband + 0.6 * [dict get $::band $net]}}
set ytops 25.0
set x [expr {$pside + 0.5 + 0.69}]
foreach {name nf drain} {MP 6 gsum MS 4 snk_ref MQ 4 q MQ 4 q MS 4 snk_ref MR 1 rsrc} {
    set def [generate pfet_01v8_lvt w 40 l 2 nf $nf botc 0 guard 1]
    set x [expr {$x + [span $nf 2] / 2.0}]
    place $def $x $ytops
    bar $x $ytops $nf 2 40 1
    set ys [expr {$ytops - 6}]
    set yd [expr {$ytops - 4}]
    rect m2 [expr {[stripe $x $nf 2 0] - 0.16}] [expr {$ys - 0.14}] [expr {[stripe $x $nf 2 $nf] + 0.16}] [expr {$ys + 0.14}]
    rect m2 [expr {[stripe $x $nf 2 1] - 0.16}] [expr {$yd - 0.14}] [expr {[stripe $x $nf 2 [expr {$nf - 1 + $nf % 2}]] + 0.16}] [expr {$yd + 0.14}]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [stripe $x $nf 2 $j] [expr {$j % 2 ? $yd : $ys}]
    }
    set xs [stripe $x $nf 2 0]
    set xd [stripe $x $nf 2 1]
    set xg [finger $x $nf 2 0]
    rect m2 [expr {$xs - 0.14}] $ys [expr {$xs + 0.14}] [bandy $name]
    rect m2 [expr {$xd - 0.14}] $yd [expr {$xd + 0.14}] [bandy $drain]
    rect m2 [expr {$xg - 0.14}] [expr {$ytops + 20.32}] [expr {$xg + 0.14}] [bandy gsum]
    via1 $xs [bandy $name]
    via1 $xd [bandy $drain]
    via1 $xg [expr {$ytops + 20.32}]
    via1 $xg [bandy gsum]
    # well tap ring tied to the source stripe
    set edge [expr {$x - [span $nf 2] / 2.0}]
    rect li [expr {$edge - 0.51}] [expr {$ytops - 0.3}] [expr {$xs + 0.085}] [expr {$ytops + 0.3}]
    lappend tops($name) $xs
    set x [expr {$x + [span $nf 2] / 2.0 + 2.8}]
}

# BAND between the tops and the chains
foreach {net k} $band {
    set y [bandy $net]
    if {[info exists spine($net)]} {
        set x1 [expr {$spine($net) - 0.13}]
        via1 $spine($net) $y
        via2 $spine($net) $y
    } else {
        set x1 [expr {[lindex $tops($net) 0] - 0.13}]
    }
    rect m1 $x1 [expr {$y - 0.15}] [expr {$xc + 38.6}] [expr {$y + 0.15}]
}
foreach name {MP MS MQ MR} {
    for {set k 1} {$k <= 4} {incr k} {
        set x [line $name $k]
        set ylow [expr {$k == 4 ? [bandy $name] : [lindex $rows($name) 0]}]
        rect m2 [expr {$x - 0.14}] $ylow [expr {$x + 0.14}] [lindex $rows($name) end]
    }
    via1 [line $name 4] [bandy $name]
}
rect m2 [expr {$xc + 8.0 - 0.14}] [bandy gsum] [expr {$xc + 8.0 + 0.14}] [expr {$ychaintop - $cpitch + 3.57}]
via1 [expr {$xc + 8.0}] [bandy gsum]

# vdda from the chains' bus to its spine
rect m1 [expr {$spine(vdda) - 0.13}] [expr {$ychain - 0.2}] [lindex $vddabus 0] [expr {$ychain + 0.2}]
via1 $spine(vdda) $ychain
via2 $spine(vdda) $ychain

# SOURCE MIRROR
# Two 2x2 quads: MQD's stack (A) holds the lower left and upper right, MQO's (B) the other two,
# with a dummy finger at each end of every row. Row by row, A1 A2 then A3 A4 share a column.
set mirror [generate nfet_01v8 w 7.4 l 18 nf 1 botc 0]
set mtop [generate nfet_01v8_lvt w 20 l 1 nf 1 botc 0]
proc mx {c} {expr {[lindex $::bus 1] + 1.0 + 9.29 + 19.1 * $c}}
proc my {r} {expr {7.2 + 9.6 * $r}}
set L [expr {[mx 1] - 9.145}]
set ML [expr {[mx 1] + 9.145}]
set MR [expr {[mx 2] - 9.145}]
set R [expr {[mx 2] + 9.145}]
set yq 0.9
set ysrc 1.5
set rail [expr {[mx 3] + 9.29 + 0.8}]
tap p [lindex $bus 0] 2.6 [expr {$rail + 1.2}] 3.1
tap p $rail 2.6 [expr {$rail + 1.2}] [expr {[my 3] + 4.5}]
tap p [lindex $bus 0] 2.6 [lindex $bus 1] [expr {$ybase - 5.15}]
for {set r 0} {$r < 4} {incr r} {
    set y [my $r]
    if {$r < 3} {tap p [lindex $bus 0] [expr {$y + 4.5}] [expr {$rail + 1.2}] [expr {$y + 4.92}] 0}
    foreach c {0 1 2 3} {place $mirror [mx $c] $y}
    rect m1 [expr {[mx 1] - 8.98}] [expr {$y + 3.86}] [expr {[mx 2] + 8.98}] [expr {$y + 4.09}]
    via1 [mx 1] [expr {$y + 3.975}]
    via2 [mx 1] [expr {$y + 3.975}]
    # dummies: gate and both stripes to the tap rails
    foreach {c x1 x2} [list 0 [lindex $bus 0] [expr {[mx 0] + 9.26}] 3 [expr {[mx 3] - 9.26}] [expr {$rail + 1.2}]] {
        rect m1 $x1 [expr {$y + 3.86}] $x2 [expr {$y + 4.09}]
        foreach s {-9.145 9.145} {
            rect m1 [expr {[mx $c] + $s - 0.115}] [expr {$y - 4.15}] [expr {[mx $c] + $s + 0.115}] [expr {$y - 3.7}]
        }
        rect m1 [expr {min($x1, [mx $c] - 9.26)}] [expr {$y - 4.15}] [expr {max($x2, [mx $c] + 9.26)}] [expr {$y - 3.9}]
    }
}
# row 0 sources to the bottom tap
foreach x [list $L $R] {rect m1 [expr {$x - 0.115}] 2.6 [expr {$x + 0.115}] [my 0]}
# straight joins: up from a row in metal 2, down into the next row's stripe in metal 1
proc stitch {x r} {
    set y [my $r]
    via1 $x [expr {$y + 3.4}]
    rect m2 [expr {$x - 0.14}] [expr {$y + 3.4}] [expr {$x + 0.14}] [expr {$y + 5.2}]
    rect m1 [expr {$x - 0.115}] [expr {$y + 5.04}] [expr {$x + 0.115}] [my [expr {$r + 1}]]
    via1 $x [expr {$y + 5.2}]
}
stitch $ML 0
stitch $MR 0
stitch $L 2
stitch $R 2
# crossing between rows 1 and 2: n2A in metal 2, n2B in metal 1
set y [my 1]
via1 $L [expr {$y + 3.4}]
rect m2 [expr {$L - 0.14}] [expr {$y + 3.4}] [expr {$L + 0.14}] [expr {$y + 5.34}]
rect m2 [expr {$L - 0.14}] [expr {$y + 5.06}] [expr {$MR + 0.16}] [expr {$y + 5.34}]
rect m1 [expr {$MR - 0.115}] [expr {$y + 5.04}] [expr {$MR + 0.115}] [my 2]
via1 $MR [expr {$y + 5.2}]
via1 $R [expr {$y + 3.4}]
rect m2 [expr {$R - 0.14}] [expr {$y + 3.4}] [expr {$R + 0.14}] [expr {$y + 4.5}]
via1 $R [expr {$y + 4.5}]
rect m1 [expr {$ML - 0.115}] [expr {$y + 4.37}] [expr {$R + 0.13}] [expr {$y + 4.63}]
rect m1 [expr {$ML - 0.115}] [expr {$y + 4.37}] [expr {$ML + 0.115}] [my 2]

# mirror tops above the quads, gates joined with the quads' through a metal 3 line
set ymtop 52.0
place $mtop [mx 1] $ymtop
place $mtop [mx 2] $ymtop
rect m1 [expr {[mx 1] - 0.48}] [expr {$ymtop + 10.16}] [expr {[mx 2] + 0.48}] [expr {$ymtop + 10.39}]
rect m1 [expr {[mx 2] + 0.645 - 0.165}] [expr {$ymtop + 9.9}] [expr {[mx 2] + 0.645 + 0.165}] [expr {$ymtop + 10.39}]
via1 [mx 1] [expr {$ymtop + 10.275}]
via2 [mx 1] [expr {$ymtop + 10.275}]
rect m3 [expr {[mx 1] - 0.15}] [expr {$yq - 0.15}] [expr {[mx 1] + 0.15}] [expr {$ymtop + 10.44}]
via2 [mx 1] $yq
foreach x [list [expr {[mx 1] - 3.0}] [expr {[mx 2] + 2.6}]] {
    tap p $x [expr {$ymtop - 10.1}] [expr {$x + 0.42}] [expr {$ymtop + 11.42}]
}
tap p [lindex $bus 0] [expr {$ymtop + 11.0}] [expr {[mx 2] + 3.02}] [expr {$ymtop + 11.42}]
# stack outputs: n4B (ML) to MQOC's source, n4A (MR) to MQDC's source
set y [my 3]
foreach {x xt} [list $ML [expr {[mx 1] - 0.645}] $MR [expr {[mx 2] - 0.645}]] {
    via1 $x [expr {$y + 3.4}]
    rect m2 [expr {$x - 0.14}] [expr {$y + 3.4}] [expr {$x + 0.14}] [expr {$y + 5.14}]
    rect m2 [expr {min($x, $xt) - 0.16}] [expr {$y + 4.86}] [expr {max($x, $xt) + 0.16}] [expr {$y + 5.14}]
    rect m1 [expr {$xt - 0.115}] [expr {$y + 4.84}] [expr {$xt + 0.115}] [expr {$ymtop - 10}]
    via1 $xt [expr {$y + 5.0}]
}
# src_ref from MQOC's drain down to the bottom track
set xd [expr {[mx 1] + 0.645}]
set xr [expr {[mx 1] + 2.0}]
rect m1 [expr {$xd - 0.115}] [expr {$y + 5.5}] [expr {$xd + 0.115}] [expr {$ymtop - 10}]
rect m1 [expr {$xd - 0.115}] [expr {$y + 5.37}] [expr {$xr + 0.13}] [expr {$y + 5.63}]
via1 $xr [expr {$y + 5.5}]
via2 $xr [expr {$y + 5.5}]
rect m3 [expr {$xr - 0.15}] [expr {$ysrc - 0.15}] [expr {$xr + 0.15}] [expr {$y + 5.65}]
via2 $xr $ysrc
rect m2 [mx 1] [expr {$yq - 0.14}] [expr {$spine(q) + 0.185}] [expr {$yq + 0.14}]
via2 $spine(q) $yq
rect m2 $xr [expr {$ysrc - 0.14}] [expr {$spine(src_ref) + 0.185}] [expr {$ysrc + 0.14}]
via2 $spine(src_ref) $ysrc

# SWITCHES
# nfets along one line with their stripes run down to tracks, pfets above in one well with
# their stripes run up to the vdda rail; gates meet between the two rows.
set tracks {iref 0 bg0 1 bg1 2 bg2 3 bg3 4 bg4 5 q 6 snk_ref 7 dr0 8 dr1 9 dr2 10 dr3 11}
proc sy {net} {expr {3.6 + 0.46 * [dict get $::tracks $net]}}
set yn 10.6       ;# top of every nfet diffusion
set yp 12.2       ;# bottom of every pfet diffusion
set yjog 9.2
set ygb 11.43
proc drop {x ybottom net} {
    rect m1 [expr {$x - 0.115}] [expr {[sy $net] - 0.16}] [expr {$x + 0.115}] $ybottom
    via1 $x [sy $net]
}
proc rail {x ybottom} {rect m1 [expr {$x - 0.115}] 2.6 [expr {$x + 0.115}] $ybottom}

set inverter_n [generate nfet_01v8 w 0.5 l 0.5 nf 1 botc 0]
set inverter_p [generate pfet_01v8_hvt w 1 l 0.5 nf 1 topc 0 botc 1]

# One bit: switch pair (nf fingers each, first gated by the pin), inverter, local wiring.
proc bit {x pin def w nf outputs} {
    global yn yp yjog ygb inverter_n inverter_p
    set n [expr {2 * $nf}]
    set xs [expr {$x + [span $n 0.5] / 2.0}]
    place $def $xs [expr {$yn - $w / 2.0}]
    for {set j 0} {$j <= $n} {incr j} {
        set sx [stripe $xs $n 0.5 $j]
        set net [lindex $outputs [expr {($j - $nf) % 2 == 0 ? 1 : ($j < $nf ? 0 : 2)}]]
        if {$net eq "vssa"} {rail $sx [expr {$yn - $w}]} else {drop $sx [expr {$yn - $w}] $net}
    }
    rect m1 [expr {[finger $xs $n 0.5 0] - 0.23}] [expr {$yn + 0.16}] [expr {[finger $xs $n 0.5 [expr {$nf - 1}]] + 0.23}] [expr {$yn + 0.39}]
    set first [finger $xs $n 0.5 $nf]
    rect m1 [expr {$first - 0.23}] [expr {$yn + 0.16}] [expr {[finger $xs $n 0.5 [expr {$n - 1}]] + 0.23}] [expr {$yn + 0.39}]
    set xi [expr {$xs + [span $n 0.5] / 2.0 + 0.4 + 0.54}]
    place $inverter_n $xi [expr {$yn - 0.25}]
    place $inverter_p $xi [expr {$yp + 0.5}]
    rail [expr {$xi - 0.395}] [expr {$yn - 0.5}]
    rect m1 [expr {$xi - 0.51}] [expr {$yp + 1.0}] [expr {$xi - 0.28}] 14.2
    # inverter output up and down to the line that drives the second switch's gates
    set xg [expr {$xi + 0.995}]
    rect m1 [expr {$xi + 0.28}] [expr {$yjog - 0.13}] [expr {$xi + 0.51}] [expr {$yn - 0.5}]
    rect m1 [expr {$xi + 0.28}] [expr {$yjog - 0.13}] [expr {$xg + 0.115}] [expr {$yjog + 0.13}]
    rect m1 [expr {$xi + 0.28}] [expr {$yp + 1.0}] [expr {$xi + 0.51}] 13.86
    rect m1 [expr {$xi + 0.28}] 13.6 [expr {$xg + 0.115}] 13.86
    rect m1 [expr {$xg - 0.115}] [expr {$yjog - 0.13}] [expr {$xg + 0.115}] 13.86
    rect m1 [expr {$first - 0.115}] [expr {$ygb - 0.13}] [expr {$xg + 0.115}] [expr {$ygb + 0.13}]
    rect m1 [expr {$first - 0.115}] [expr {$yn + 0.3}] [expr {$first + 0.115}] [expr {$ygb + 0.13}]
    # the pin drives the first switch and both inverter gates
    set f0 [finger $xs $n 0.5 0]
    set yc [expr {$yn + 0.275}]
    via1 $f0 $yc
    via1 $xi $yc
    via1 $xi [expr {$yp - 0.32}]
    rect m2 [expr {$f0 - 0.16}] [expr {$yc - 0.14}] [expr {$xi + 0.16}] [expr {$yc + 0.14}]
    rect m2 [expr {$xi - 0.14}] $yc [expr {$xi + 0.14}] [expr {$yp - 0.32}]
    via2 $f0 $yc
    rect m3 [expr {$f0 - 0.15}] 0 [expr {$f0 + 0.15}] $yc
    box values [format %.3fum [expr {$f0 - 0.15}]] 0 [format %.3fum [expr {$f0 + 0.15}]] 0.5um
    label $pin center m3
    return [expr {$xg + 0.115 + 0.5}]
}

set x 84.0
set xstart $x
set gainswitch [generate nfet_01v8 w 0.42 l 0.5 nf 2 botc 0]
for {set k 0} {$k < 5} {incr k} {
    set x [bit $x gain\[$k\] $gainswitch 0.42 1 [list iref bg$k vssa]]
}
for {set k 0} {$k < 4} {incr k} {
    set nf [expr {2 ** $k}]
    set def [generate nfet_01v8 w 1 l 0.5 nf [expr {2 * $nf}] botc 0]
    set x [bit $x ratio\[$k\] $def 1 $nf [list q dr$k snk_ref]]
}
tap p $xstart 2.6 $x 3.1
tap n $xstart 14.2 $x 14.7
rect nwell [expr {$xstart - 0.4}] 11.6 [expr {$x + 0.4}] 15.0
dict for {net t} $tracks {
    rect m2 $xstart [expr {[sy $net] - 0.14}] [expr {$spine($net) + 0.185}] [expr {[sy $net] + 0.14}]
    via2 $spine($net) [sy $net]
}
rect m1 [expr {$x - 0.2}] 14.2 [expr {$spine(vdda) + 0.13}] 14.7
via1 $spine(vdda) 14.45
via2 $spine(vdda) 14.45
rect m1 [expr {$x - 0.2}] 2.6 [expr {$spine(vssa) + 0.13}] 3.1
via1 $spine(vssa) 2.85
via2 $spine(vssa) 2.85

# CHANNEL
set top [expr {max($ytop, $ychaintop + 4.0)}]
foreach net $spines {
    rect m3 [expr {$spine($net) - 0.2}] 0 [expr {$spine($net) + 0.2}] $top
}

# PORTS
foreach net {iref src_ref snk_ref vdda vssa} {
    box values [format %.3fum [expr {$spine($net) - 0.2}]] 0 [format %.3fum [expr {$spine($net) + 0.2}]] 0.5um
    label $net center m3
}
set i 0
foreach net {iref src_ref snk_ref gain\[4\] gain\[3\] gain\[2\] gain\[1\] gain\[0\] ratio\[3\] ratio\[2\] ratio\[1\] ratio\[0\] vdda vssa} {
    findlabel $net
    port make [incr i]
}

gds write trim_mirror.gds
quit -noprompt
