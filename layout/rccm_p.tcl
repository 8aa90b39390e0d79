drc off
snap internal
load rccm_p -silent

set device_options {botc 0}
source [file join [file dirname [info script]] devices.tcl]

# Gate contacts sit 0.16 um above the diffusion, 0.045 um more on a pfet
proc lift {def} {expr {[string match *pfet* $def] ? 0.045 : 0.0}}

# Metal 1 over the top gate contacts of fingers i1 to i2
proc bar {x ytop nf l i1 i2 up} {
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    rect m1 [expr {[finger $x $nf $l $i1] - $half}] [expr {$ytop + $up + 0.16}] \
        [expr {[finger $x $nf $l $i2] + $half}] [expr {$ytop + $up + 0.39}]
}

# Stripe j run up into the gate contact of finger i: diodes and dummies
proc tie {x ytop nf l j i up} {
    set xs [stripe $x $nf $l $j]
    set xf [finger $x $nf $l $i]
    rect m1 [expr {$xs - 0.115}] [expr {$ytop - 0.1}] [expr {$xs + 0.115}] [expr {$ytop + $up + 0.39}]
    rect m1 [expr {min($xs - 0.115, $xf)}] [expr {$ytop + $up + 0.16}] [expr {max($xs + 0.115, $xf)}] [expr {$ytop + $up + 0.39}]
}

# A track ends on its net's spine in the channel, where a via drops it to metal 3
proc track {net x1 x2 y} {
    if {[info exists ::spine($net)]} {
        set x2 [expr {$::spine($net) + 0.185}]
        via2 $::spine($net) $y
        lappend ::reach($net) $y
    }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.14}] [expr {$x2 + 0.16}] [expr {$y + 0.14}]
}

# Tap strips run in metal 1 to their spine
proc strap {net x y} {
    set xs $::spine($net)
    rect m1 $x [expr {$y - 0.21}] [expr {$xs + 0.13}] [expr {$y + 0.21}]
    via1 $xs $y
    via2 $xs $y
    lappend ::reach($net) $y
}

# CHANNEL
# Nets that leave a row go down to metal 3 spines on the right of the block, 3.4 um beyond
# the mirror array's well taps.
set channel 202.0
set spines {
    vdda ref a b net1 net2 br rep amp net4 net5 net7 net8 nb net6 net3 out
    vssa en
}
set i 0
foreach net $spines {
    set spine($net) [expr {$channel + 0.4 + 0.8 * $i}]
    incr i
}

# MIRROR ARRAY
# Six rows of two four-finger devices, each two series units back to back on a shared vdda
# stripe: drain, lower finger, middle node, upper finger, vdda, and mirrored. Unit columns
# 0 to 3 take the stacks as below (A = M1a over M1b, B = M2a over M2b), a pattern that is its
# own point mirror, with two units of each stack in every row and three in every column. A
# dummy finger of the same length, tied to vdda on every terminal, closes each row.
set pattern {
    {A B B A}
    {B A A B}
    {A B A B}
    {B A B A}
    {B A A B}
    {A B B A}
}
set rows [llength $pattern]
set stack {A {net1 a} B {net2 b}}
set unit 19.2  ;# finger length, 16 um wide
set group [generate pfet_01v8_lvt w 16 l $unit nf 4]
set dummy [generate pfet_01v8_lvt w 16 l $unit nf 1]
set xl 1.0
set gap 0.5
set xdummy [list [expr {$xl + [span 1 $unit] / 2.0}]]
set xgroup [list [expr {$xl + [span 1 $unit] + $gap + [span 4 $unit] / 2.0}]]
lappend xgroup [expr {[lindex $xgroup 0] + [span 4 $unit] + $gap}]
lappend xdummy [expr {[lindex $xgroup 1] + [span 4 $unit] / 2.0 + $gap + [span 1 $unit] / 2.0}]
set xr [expr {[lindex $xdummy 1] + [span 1 $unit] / 2.0}]
set pitch 18.4
# tracks spread over the diffusion, vdda between the amplifier's inputs
set arraytracks {net2 0 b 1 vdda 2 a 3 net1 4 ref 5}
proc ay {y net} {expr {$y - 6.5 + 2.6 * [dict get $::arraytracks $net]}}

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {10.0 + $r * $pitch}]
    set nets [dict create vdda {} net1 {} net2 {} a {} b {} ref {}]
    foreach x $xdummy {
        place $dummy $x $y
        tie $x [expr {$y + 8}] 1 $unit 0 0 0.045
        tie $x [expr {$y + 8}] 1 $unit 1 0 0.045
        foreach j {0 1} {
            set xs [stripe $x 1 $unit $j]
            rect m1 [expr {$xs - 0.115}] [expr {$y - 9.2}] [expr {$xs + 0.115}] [expr {$y - 7.9}]
            dict lappend nets vdda $xs
        }
    }
    set units [lindex $pattern $r]
    foreach g {0 1} {
        set x [lindex $xgroup $g]
        place $group $x $y
        lassign [dict get $stack [lindex $units [expr {2 * $g}]]] middle1 drain1
        lassign [dict get $stack [lindex $units [expr {2 * $g + 1}]]] middle2 drain2
        foreach net [list $drain1 $middle1 vdda $middle2 $drain2] j {0 1 2 3 4} {
            dict lappend nets $net [stripe $x 4 $unit $j]
        }
        # gate down from the bar to the ref track over the first finger
        set xf [finger $x 4 $unit 0]
        rect m1 [expr {$xf - 0.085}] [ay $y ref] [expr {$xf + 0.085}] [expr {$y + 8.3}]
        dict lappend nets ref $xf
    }
    set half [expr {$unit / 2.0 - 0.02}]
    rect m1 [expr {[finger [lindex $xgroup 0] 4 $unit 0] - $half}] [expr {$y + 8.205}] \
        [expr {[finger [lindex $xgroup 1] 4 $unit 3] + $half}] [expr {$y + 8.435}]
    # each track starts at its leftmost stripe: b's load is the copy's charge error per pulse
    dict for {net xs} $nets {
        foreach x $xs {via1 $x [ay $y $net]}
        track $net [tcl::mathfunc::min {*}$xs] $xr [ay $y $net]
    }
}

# n-well taps between the rows, also fed through the dummies' stripes
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {10.0 + $r * $pitch - 9.2}]
    tap n $xl [expr {$y - 0.21}] $xr [expr {$y + 0.21}]
    strap vdda $xr $y
}

# REPLICA COPY, DIODE TOP AND MOS CAPACITOR
# One row of 20 um devices on the array's well: M3, R2 in two fingers, CR in six.
set yt [expr {10.0 + $rows * $pitch - 9.2 + 10.8}]
set ytop [expr {$yt + 10}]
set striptracks {vdda 0 ref 1 a 2 br 3 rep 4}
proc sty {net} {expr {$::yt - 2.0 + [dict get $::striptracks $net]}}
set nets [dict create vdda {} ref {} a {} br {} rep {}]

set def [generate pfet_01v8_lvt w 20 l 0.5 nf 1]
set x [expr {$xl + [span 1 0.5] / 2.0}]
place $def $x $yt
tie $x $ytop 1 0.5 0 0 0.045
dict lappend nets ref [stripe $x 1 0.5 0]
dict lappend nets a [stripe $x 1 0.5 1]
set x [expr {$x + [span 1 0.5] / 2.0 + $gap}]

set def [generate pfet_01v8_lvt w 20 l 8 nf 2]
set x [expr {$x + [span 2 8] / 2.0}]
place $def $x $yt
bar $x $ytop 2 8 0 1 0.045
foreach net {br vdda br} j {0 1 2} {dict lappend nets $net [stripe $x 2 8 $j]}
set xf [finger $x 2 8 0]
rect m1 [expr {$xf - 0.085}] [sty ref] [expr {$xf + 0.085}] [expr {$ytop + 0.3}]
dict lappend nets ref $xf
set x [expr {$x + [span 2 8] / 2.0 + $gap}]

set def [generate pfet_01v8_lvt w 20 l 20 nf 6]
set x [expr {$x + [span 6 20] / 2.0}]
place $def $x $yt
bar $x $ytop 6 20 0 5 0.045
for {set j 0} {$j <= 6} {incr j} {dict lappend nets vdda [stripe $x 6 20 $j]}
set xf [finger $x 6 20 0]
rect m1 [expr {$xf - 0.085}] [sty rep] [expr {$xf + 0.085}] [expr {$ytop + 0.3}]
dict lappend nets rep $xf
set xend [expr {$x + [span 6 20] / 2.0}]

dict for {net xs} $nets {
    foreach x $xs {via1 $x [sty $net]}
    track $net $xl $xend [sty $net]
}
set ytap [expr {$ytop + 1.0}]
tap n $xl [expr {$ytap - 0.21}] $xend [expr {$ytap + 0.21}]
strap vdda $xend $ytap
rect nwell [expr {$xl - 1.2}] -0.2 [expr {$xr + 1.2}] [expr {$ytap + 0.6}]

# SMALL DEVICE ROWS
# Diffusion tops on one line, drain and source stripes down to tracks below the row, gates up
# to tracks above it, tap strips under the lowest track and over the highest. A device is
# {def nf l w stripe-nets gate-nets}; a gate net equal to its stripe's net is tied there, and
# {to x} moves on to x.
proc smallrow {x y kind tapnet spacing devices} {
    set wmax 0
    set sd {}
    set gates {}
    foreach device $devices {
        if {[lindex $device 0] eq "to"} continue
        lassign $device def nf l w stripes gatenets
        set wmax [expr {max($wmax, $w)}]
        foreach net $stripes {if {$net ni $sd} {lappend sd $net}}
        foreach net $gatenets {if {$net ni $gates && $net ni $stripes} {lappend gates $net}}
    }
    set sd [concat $tapnet [lsearch -all -inline -not -exact $sd $tapnet]]
    set k 0
    foreach net $sd {set ysd($net) [expr {$y + 1.15 + 0.46 * $k}]; incr k}
    set ytop [expr {$y + 1.15 + 0.46 * ($k - 1) + 0.75 + $wmax}]
    set k 0
    foreach net $gates {set yg($net) [expr {$ytop + 1.1 + 0.46 * $k}]; incr k}

    set users [dict create]
    foreach device $devices {
        if {[lindex $device 0] eq "to"} {
            set x [lindex $device 1]
            continue
        }
        lassign $device def nf l w stripes gatenets
        set up [lift $def]
        set xc [expr {$x + [span $nf $l] / 2.0}]
        place $def $xc [expr {$ytop - $w / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $stripes $j]
            set xs [stripe $xc $nf $l $j]
            rect m1 [expr {$xs - 0.115}] [expr {$ysd($net) - 0.16}] [expr {$xs + 0.115}] [expr {$ytop - $w + 0.05}]
            via1 $xs $ysd($net)
            dict lappend users sd,$net $xs
        }
        set fingers {}
        if {[llength [lsort -unique $gatenets]] == 1} {
            set net [lindex $gatenets 0]
            if {$nf > 1} {bar $xc $ytop $nf $l 0 [expr {$nf - 1}] $up}
            set j [lsearch $stripes $net]
            if {$j >= 0} {
                tie $xc $ytop $nf $l $j 0 $up
            } else {
                set fingers [list 0 $net]
            }
        } else {
            set i 0
            foreach net $gatenets {lappend fingers $i $net; incr i}
        }
        foreach {i net} $fingers {
            set xf [finger $xc $nf $l $i]
            rect m1 [expr {$xf - 0.085}] [expr {$ytop + $up + 0.16}] [expr {$xf + 0.085}] [expr {$yg($net) + 0.16}]
            via1 $xf $yg($net)
            dict lappend users g,$net $xf
        }
        set x [expr {$x + [span $nf $l] + $spacing}]
    }
    set xend [expr {$x - $spacing}]
    dict for {key xs} $users {
        lassign [split $key ,] side net
        set yt [expr {$side eq "sd" ? $ysd($net) : $yg($net)}]
        track $net [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs] $yt
    }
    set x0 [expr {[::tcl::mathfunc::min {*}[lmap {key xs} $users {::tcl::mathfunc::min {*}$xs}]] - 0.4}]
    tap $kind $x0 $y [expr {$xend + 0.2}] [expr {$y + 0.42}]
    strap $tapnet [expr {$xend + 0.2}] [expr {$y + 0.21}]
    set ytap [expr {$ytop + 1.1 + 0.46 * max([llength $gates] - 1, 0) + 0.4}]
    tap $kind $x0 $ytap [expr {$xend + 0.2}] [expr {$ytap + 0.42}]
    strap $tapnet [expr {$xend + 0.2}] [expr {$ytap + 0.21}]
    set ::rowtop [expr {$ytap + 0.42}]
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$y - 0.4}] [expr {$xend + 0.6}] [expr {$ytap + 0.82}]
    }
}

set xs 90.0  ;# the small rows end about 4 um short of the spine channel

# Amplifier input pairs, thick oxide, each in ABBA between dummies; abutted so that their
# thick-oxide marker is one shape
set pair [generate nfet_g5v0d10v5 w 4 l 8 nf 4]
set end [generate nfet_g5v0d10v5 w 4 l 8 nf 1]
smallrow $xs [expr {$ytap + 1.8}] mvp vssa 0.33 [list \
    [list $end 1 8 4 {vssa vssa} vssa] \
    [list $pair 4 8 4 {net4 net5 amp net5 net4} {a b b a}] \
    [list $end 1 8 4 {vssa vssa} vssa] \
    [list $end 1 8 4 {vssa vssa} vssa] \
    [list $pair 4 8 4 {net7 net8 rep net8 net7} {a br br a}] \
    [list $end 1 8 4 {vssa vssa} vssa] \
]

# PMOS loads in ABBA between dummies, bias and replica cascode
set load [generate pfet_01v8_lvt w 2 l 16 nf 4]
set end [generate pfet_01v8_lvt w 2 l 16 nf 1]
smallrow $xs [expr {$rowtop + 1.5}] n vdda 0.6 [list \
    [list $end 1 16 2 {vdda vdda} vdda] \
    [list $load 4 16 2 {net4 vdda amp vdda net4} net4] \
    [list $end 1 16 2 {vdda vdda} vdda] \
    [list [generate pfet_01v8_lvt w 1 l 4 nf 1] 1 4 1 {nb vdda} ref] \
    [list [generate pfet_01v8_lvt w 10 l 2 nf 1] 1 2 10 {net6 br} rep] \
]

# NMOS tails and bias
smallrow $xs [expr {$rowtop + 1.2}] p vssa 0.6 [list \
    [list [generate nfet_01v8 w 0.5 l 4 nf 1] 1 4 0.5 {net3 vssa} net3] \
    [list [generate nfet_01v8 w 2 l 4 nf 1] 1 4 2 {net5 vssa} nb] \
    [list [generate nfet_01v8 w 1 l 4 nf 1] 1 4 1 {nb vssa} nb] \
    [list [generate nfet_01v8 w 2 l 4 nf 1] 1 4 2 {net6 vssa} net6] \
    [list [generate nfet_01v8 w 8 l 4 nf 1] 1 4 8 {net8 vssa} nb] \
]

# Replica loads
smallrow $xs [expr {$rowtop + 1.2}] n vdda 0.6 [list \
    [list $end 1 16 2 {vdda vdda} vdda] \
    [list $load 4 16 2 {net7 vdda rep vdda net7} net7] \
    [list $end 1 16 2 {vdda vdda} vdda] \
]

# ENABLE LOGIC AND GATE SWITCHES
# Standard-cell style: nfets on a vssa rail, pfets under a vdda rail, gates facing a band of
# metal 3 tracks. Every logic net stays inside the block because the minimum inverters were
# sized for their own loads: routed through the channel, dl1 came 30 ns late. The output
# cascode M4 and its twin M5 sit at the end, so that go and gd stay inside too and the
# precharge from rep still completes before ao.
# A column is {n-device n-stripes n-gate p-device p-stripes p-gate}, either half may be empty.
set band {b net13 net14 net15 net16 en enb enp net9 net10 dl1 dl1b net11 net12 dl2 dl2b aob ao rep gd net3 amp out go}
set leaving {b rep en net3 amp out}
set xb 152.0  ;# its end stays 2.9 um short of the spine channel at 202 um
set yb [expr {$rowtop + 1.2}]
set yn [expr {$yb + 4.82}]
set prow 10.5  ;# p devices up to the 10 um cascodes, then the vdda rail
set yp [expr {$yn + 1.1 + 0.65 * ([llength $band] - 1) + 1.1}]
set k 0
foreach net $band {set yband($net) [expr {$yn + 1.1 + 0.65 * $k}]; incr k}

proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

proc column {x n nstripes ngate p pstripes pgate} {
    global yn yp yb yband users
    set l 0
    foreach def [list $n $p] {if {$def ne ""} {set l [expr {max($l, $::length($def))}]}}
    set xgn $x
    set xc [expr {$x + 0.5 + 0.145 + $l / 2.0}]
    set xleft [stripe $xc 1 $l 0]
    set xright [stripe $xc 1 $l 1]
    set xgp [expr {$xright + 0.5}]
    set xnext [expr {$xright + 0.6}]
    set lines {}
    if {$n ne ""} {
        set w $::width($n)
        place $n $xc [expr {$yn - $w / 2.0}]
        # vias on the two stripes staggered where the device is tall enough
        foreach net $nstripes xs [list $xleft $xright] j {0 1} {
            if {$net eq "vssa"} {
                rect m1 [expr {$xs - 0.115}] [expr {$yb + 0.3}] [expr {$xs + 0.115}] [expr {$yn - $w + 0.05}]
            } else {
                set yv [expr {$yn - 0.21 - ($w > 0.9 ? 0.45 * $j : 0)}]
                via1 $xs $yv
                dict lappend lines $xs $net $yv
            }
        }
        rect m1 [expr {$xgn - 0.085}] [expr {$yn + 0.16}] [expr {$xc + 0.1}] [expr {$yn + 0.39}]
        rect m1 [expr {$xgn - 0.085}] [expr {$yn + 0.16}] [expr {$xgn + 0.085}] [expr {$yband($ngate) + 0.16}]
        drop $xgn $yband($ngate)
        dict lappend users $ngate $xgn
    }
    if {$p ne ""} {
        set w $::width($p)
        place $p $xc [expr {$yp + $w / 2.0}]
        foreach net $pstripes xs [list $xleft $xright] j {0 1} {
            if {$net eq "vdda"} {
                rect m1 [expr {$xs - 0.115}] [expr {$yp + $w - 0.05}] [expr {$xs + 0.115}] [expr {$yp + $::prow}]
            } else {
                set yv [expr {$yp + 0.21 + ($w > 0.9 ? 0.45 * $j : 0)}]
                via1 $xs $yv
                dict lappend lines $xs $net $yv
            }
        }
        if {$pgate eq $ngate} {
            rect m1 [expr {$xgn - 0.085}] [expr {$yp - 0.435}] [expr {$xc + 0.1}] [expr {$yp - 0.205}]
            rect m1 [expr {$xgn - 0.085}] [expr {$yn + 0.16}] [expr {$xgn + 0.085}] [expr {$yp - 0.205}]
        } else {
            rect m1 [expr {$xc - 0.1}] [expr {$yp - 0.435}] [expr {$xgp + 0.085}] [expr {$yp - 0.205}]
            rect m1 [expr {$xgp - 0.085}] [expr {$yband($pgate) - 0.16}] [expr {$xgp + 0.085}] [expr {$yp - 0.205}]
            drop $xgp $yband($pgate)
            dict lappend users $pgate $xgp
            set xnext [expr {$xgp + 0.6}]
        }
    }
    # drain and switch terminals: one metal 2 line per stripe through the band
    dict for {xs ends} $lines {
        set net [lindex $ends 0]
        set ys [concat $yband($net) [lmap {name yv} $ends {set yv}]]
        rect m2 [expr {$xs - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] \
            [expr {$xs + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
        via2v $xs $yband($net)
        dict lappend users $net $xs
    }
    return $xnext
}

proc logicdevice {type w l} {
    set def [generate $type w $w l $l nf 1 {*}[expr {[string match p* $type] ? {topc 0 botc 1} : {}}]]
    set ::width($def) $w
    set ::length($def) $l
    return $def
}
set inv_n [logicdevice nfet_01v8 0.5 0.15]
set inv_p [logicdevice pfet_01v8 1 0.15]
set delay_n [logicdevice nfet_01v8 0.42 0.15]
set delay_p [logicdevice pfet_01v8 0.42 0.15]
set switch_n [logicdevice nfet_01v8_lvt 1 0.15]
set switch_p [logicdevice pfet_01v8_hvt 1 0.15]
set wide_n [logicdevice nfet_01v8_lvt 4 0.15]
set wide_p [logicdevice pfet_01v8_hvt 4 0.15]
set long_p [logicdevice pfet_01v8_hvt 1 0.35]
set cascode [logicdevice pfet_01v8_lvt 10 2]
set users [dict create]
set x $xb
foreach {n p in out} [list \
    $inv_n $inv_p en enb  $inv_n $inv_p enb enp \
    $delay_n $delay_p enb net9  $delay_n $delay_p net9 net10  $delay_n $delay_p net10 dl1 \
    $inv_n $inv_p dl1 dl1b  $inv_n $inv_p dl1b net11  $inv_n $inv_p net11 net12 \
    $inv_n $inv_p net12 dl2  $inv_n $inv_p dl2 dl2b  $inv_n $inv_p dl1 aob  $inv_n $inv_p aob ao] {
    set x [column $x $n [list vssa $out] $in $p [list vdda $out] $in]
}
foreach {n p a b ngate pgate} [list \
    $switch_n $switch_p go amp ao aob \
    $wide_n $wide_p go net13 dl2b dl2 \
    $wide_n $wide_p net13 rep enp enb \
    "" $long_p net14 vdda "" enp \
    "" $long_p go net14 "" dl2 \
    $switch_n $switch_p gd amp dl1b dl1 \
    $wide_n $wide_p gd net15 dl2 dl2b \
    $wide_n $wide_p net15 rep enb enp \
    "" $switch_p net16 vdda "" enb \
    "" $switch_p gd net16 "" dl2b \
    "" $cascode out b "" go \
    "" $cascode b net3 "" gd] {
    set x [column $x $n [list $a $b] $ngate $p [list $a $b] $pgate]
}
set xe $x
dict for {net xs} $users {
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in $leaving} {
        set x2 [expr {$xe + 0.2}]
        via2 $x2 $yband($net)
        track $net $x2 $x2 $yband($net)
    }
    rect m3 [expr {$x1 - 0.165}] [expr {$yband($net) - 0.165}] [expr {$x2 + 0.165}] [expr {$yband($net) + 0.165}]
}
tap p $xb $yb $xe [expr {$yb + 0.42}]
strap vssa $xe [expr {$yb + 0.21}]
set yrail [expr {$yp + $prow}]
tap n $xb $yrail $xe [expr {$yrail + 0.42}]
strap vdda $xe [expr {$yrail + 0.21}]
rect nwell [expr {$xb - 0.4}] [expr {$yp - 1.0}] [expr {$xe + 0.4}] [expr {$yrail + 0.8}]
set top [expr {$yrail + 0.42}]

# COMPENSATION CAPACITOR
# C1 as four 28 um plates, beside the small rows so that no signal runs under its bottom plate.
# The generator joins the plates only column by column; metal 4 bars join the columns.
set cx 32.0
set cy [expr {$ytap + 1.8 + 30.5}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 28 l 28 nx 2 ny 2
select top cell
edit
select cell probe
set def [instance list celldef]
delete
box values 0 0 0 0
getcell $def child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
select clear
foreach x {-16.26 14.8} {
    rect m4 [expr {$cx + $x - 0.26}] [expr {$cy + 29.5}] [expr {$cx + $x + 0.26}] [expr {$cy + 30.5}]
}
rect m4 [expr {$cx - 16.52}] [expr {$cy + 30.0}] [expr {$spine(vdda) + 0.165}] [expr {$cy + 30.5}]
via3 $spine(vdda) [expr {$cy + 30.25}]
foreach x {-0.86 30.2} {
    rect m4 [expr {$cx + $x - 0.26}] [expr {$cy - 30.5}] [expr {$cx + $x + 0.26}] [expr {$cy - 29.5}]
}
# the bottom plates leave along the lower edge, over the thick row's vssa tap and no signal
rect m4 [expr {$cx - 1.12}] [expr {$cy - 30.5}] [expr {$spine(amp) + 0.165}] [expr {$cy - 30.0}]
via3 $spine(amp) [expr {$cy - 30.25}]
lappend reach(amp) [expr {$cy - 30.25}]
lappend reach(vdda) [expr {$cy + 30.25}]
set top [expr {max($top, $cy + 30.7)}]

# SPINES
# Each spine spans its own vias only, except for the ports: ref and the supplies reach the
# bottom edge, out and en the top edge.
set bottom {ref vdda vssa}
set upper {out en}
foreach net $spines {
    set y1 [expr {$net in $bottom ? 0 : [tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set y2 [expr {$net in $upper ? $top : [tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect m3 [expr {$spine($net) - 0.2}] $y1 [expr {$spine($net) + 0.2}] $y2
    set span($net) [list $y1 $y2]
}

# PORTS AND NAMED NETS
foreach net {ao aob go gd} {
    set x [tcl::mathfunc::min {*}[dict get $users $net]]
    box values [format %.3fum [expr {$x - 0.15}]] [format %.3fum [expr {$yband($net) - 0.15}]] \
        [format %.3fum [expr {$x + 0.15}]] [format %.3fum [expr {$yband($net) + 0.15}]]
    label $net center m3
}
foreach net {out en ref vdda vssa a b amp rep} {
    lassign $span($net) y1 y2
    set y [expr {$net in $upper ? $y2 - 0.5 : $y1}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
}
set i 0
foreach net {out en ref vdda vssa} {
    findlabel $net
    port make [incr i]
}

gds write rccm_p.gds
quit -noprompt
