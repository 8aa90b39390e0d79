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
    en vdda ref a b net1 net2 amp net3 net4 nb out dump vssa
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

# DIODE TOP
# M3 lies turned over the array's top tap, its gate contact towards the channel, so that ref
# and a reach their spines in a few microns and the rows above start right over the array.
set ytap [expr {10.0 + $rows * $pitch - 9.2}]
rect nwell [expr {$xl - 1.2}] -0.2 [expr {$xr + 1.2}] [expr {$ytap + 0.6}]
set def [generate pfet_01v8_lvt w 20 l 0.5 nf 1]
set xm3 [expr {$xr - 11.0}]
set ym3 [expr {$ytap + 1.1}]
lassign $origin($def) cx cy
box values 0 0 0 0
getcell $def 90 child [format %.3fum $cx] [format %.3fum $cy] parent [format %.3fum $xm3] [format %.3fum $ym3]
select clear
rect m1 [expr {$xm3 + 9.8}] $ym3 [expr {$xm3 + 10.435}] [expr {$ym3 + 0.51}]
foreach net {ref a} side {1 -1} {
    set y [expr {$ym3 + 0.395 * $side}]
    via1 [expr {$xm3 + 9.4}] $y
    track $net [expr {$xm3 + 9.4}] [expr {$xm3 + 9.4}] $y
}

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

set xs 90.0  ;# the loads row ends 7 um short of the spine channel

# Amplifier input pair, thick oxide, in ABBA between dummies; abutted so that their
# thick-oxide marker is one shape
set pair [generate nfet_g5v0d10v5 w 4 l 8 nf 4]
set end [generate nfet_g5v0d10v5 w 4 l 8 nf 1]
smallrow $xs [expr {$ytap + 1.8}] mvp vssa 0.33 [list \
    [list $end 1 8 4 {vssa vssa} vssa] \
    [list $pair 4 8 4 {net3 net4 amp net4 net3} {a b b a}] \
    [list $end 1 8 4 {vssa vssa} vssa] \
]

# PMOS loads in ABBA between dummies, and bias
set load [generate pfet_01v8_lvt w 2 l 16 nf 4]
set end [generate pfet_01v8_lvt w 2 l 16 nf 1]
smallrow $xs [expr {$rowtop + 1.5}] n vdda 0.6 [list \
    [list $end 1 16 2 {vdda vdda} vdda] \
    [list $load 4 16 2 {net3 vdda amp vdda net3} net3] \
    [list $end 1 16 2 {vdda vdda} vdda] \
    [list [generate pfet_01v8_lvt w 1 l 4 nf 1] 1 4 1 {nb vdda} ref] \
]

# NMOS tail and bias
smallrow $xs [expr {$rowtop + 1.2}] p vssa 0.6 [list \
    [list [generate nfet_01v8 w 1 l 4 nf 1] 1 4 1 {nb vssa} nb] \
    [list [generate nfet_01v8 w 2 l 4 nf 1] 1 4 2 {net4 vssa} nb] \
]

# ENABLE LOGIC, OUTPUT CASCODE AND STEERING SWITCHES
# Standard-cell style: nfets on a vssa rail, pfets under a vdda rail, gates facing a band of
# metal 3 tracks. Every logic net stays inside the block because the minimum inverters are
# sized for their own loads: routed through the channel, a delay stage of the earlier logic
# came 30 ns late. Nets whose spans do not overlap share a track, so the band and every
# vertical through it stay short.
# A column is {n-device n-stripes n-gate p-device p-stripes p-gate}, either half may be empty.
set xb 160.0  ;# its end stays 2.8 um short of the spine channel
set yb [expr {$rowtop + 1.2}]
set yn [expr {$yb + 2.2}]
set prow 11.0  ;# p devices up to the 10 um cascode and its gate contact, then the vdda rail

proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

# Without drawing, a column only notes where its nets meet the band.
proc column {x n nstripes ngate p pstripes pgate} {
    global yn yp yb yband users drawing
    set l 0
    foreach def [list $n $p] {if {$def ne ""} {set l [expr {max($l, $::length($def))}]}}
    set xgn $x
    set xc [expr {$x + 0.5 + 0.145 + $l / 2.0}]
    set xleft [stripe $xc 1 $l 0]
    set xright [stripe $xc 1 $l 1]
    set xgp [expr {$xright + 0.5}]
    set xnext [expr {$xright + 0.6}]
    if {$p ne "" && $pgate ne $ngate} {set xnext [expr {$xgp + 0.6}]}
    if {!$drawing} {
        if {$n ne "" && $ngate ne "en"} {dict lappend users $ngate $xgn}
        if {$p ne "" && $pgate ne $ngate} {dict lappend users $pgate $xgp}
        foreach def [list $n $p] stripes [list $nstripes $pstripes] rail {vssa vdda} {
            if {$def eq ""} continue
            foreach net $stripes xs [list $xleft $xright] {
                if {$net ne $rail} {dict lappend users $net $xs}
            }
        }
        return $xnext
    }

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
        if {$ngate ne "en"} {
            rect m1 [expr {$xgn - 0.085}] [expr {$yn + 0.16}] [expr {$xgn + 0.085}] [expr {$yband($ngate) + 0.16}]
            drop $xgn $yband($ngate)
        }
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
        }
    }
    # drain and switch terminals: one metal 2 line per stripe through the band
    dict for {xs ends} $lines {
        set net [lindex $ends 0]
        set ys [concat $yband($net) [lmap {name yv} $ends {set yv}]]
        rect m2 [expr {$xs - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] \
            [expr {$xs + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
        via2v $xs $yband($net)
    }
    return $xnext
}

proc logicdevice {type w l} {
    set def [generate $type w $w l $l nf 1 {*}[expr {[string match p* $type] ? {topc 0 botc 1} : {}}]]
    set ::width($def) $w
    set ::length($def) $l
    return $def
}
set input_n [logicdevice nfet_01v8 1 0.15]
set input_p [logicdevice pfet_01v8 2.5 0.15]
set rise_n [logicdevice nfet_01v8 0.5 0.15]
set rise_p [logicdevice pfet_01v8 0.9 0.15]
set drive_n [logicdevice nfet_01v8 0.65 0.15]
set drive_p [logicdevice pfet_01v8 1 0.15]
set slow_n [logicdevice nfet_01v8 0.42 0.18]
set slow_p [logicdevice pfet_01v8 1.2 0.18]
set phase_n [logicdevice nfet_01v8 0.84 0.15]
set phase_p [logicdevice pfet_01v8 2 0.15]
set delay_n [logicdevice nfet_01v8 0.42 0.15]
set delay_p [logicdevice pfet_01v8 0.84 0.15]
set nor_n [logicdevice nfet_01v8 0.5 0.15]
set nor_p [logicdevice pfet_01v8 2 0.15]
set driver_n [logicdevice nfet_01v8 1 0.15]
set driver_p [logicdevice pfet_01v8 2.5 0.15]

# columns: the input stages, the two phases side by side, then their NOR gates and switch
# drivers, so that the true phase, which has the weaker driver, runs the shorter wires
set columns {}
proc inverter {n p in out} {
    lappend ::columns [list $n [list vssa $out] $in $p [list vdda $out] $in]
}
proc nor {out middle first second} {
    lappend ::columns [list $::nor_n [list vssa $out] $first $::nor_p [list $middle vdda] $first]
    lappend ::columns [list $::nor_n [list vssa $out] $second $::nor_p [list $middle $out] $second]
}
inverter $input_n $input_p en ena
inverter $rise_n $rise_p ena enr
inverter $drive_n $drive_p enr enc
inverter $drive_n $drive_p enr enc
inverter $phase_n $phase_p enc eq
inverter $phase_n $phase_p eq ec
inverter $delay_n $delay_p ec ec1
inverter $delay_n $delay_p ec1 ecd
nor xd xdm ecd ec
inverter $slow_n $slow_p enc et
inverter $delay_n $delay_p et et1
inverter $delay_n $delay_p et1 etd
nor xo xom etd et
inverter $driver_n $driver_p xd sd
inverter $driver_n $driver_p sd sdb
inverter $driver_n $driver_p xo so
inverter $driver_n $driver_p so sob

# M4 and the four switches around one short metal 2 line for d. The native halves sit just
# outside the well, level with the pfets, so that d never crosses the band.
set cascode [generate pfet_01v8_lvt w 10 l 2 nf 1]
set switch_p [generate pfet_01v8_lvt w 1.5 l 0.35 nf 2 topc 0 botc 1]
set switch_n [generate nfet_03v3_nvt w 1.1 l 0.9 nf 2 topc 0 botc 1]

# where each net meets the band
set drawing 0
set users [dict create]
set x $xb
foreach entry $columns {set x [column $x {*}$entry]}
set xcascode [expr {$x + 1.5 + [span 1 2] / 2.0}]
set xp [expr {$xcascode + [span 1 2] / 2.0 + 0.4 + [span 2 0.35] / 2.0}]
set xwell [expr {$xp + [span 2 0.35] / 2.0 + 0.25}]
set xnative [expr {$xwell + 0.85 + [span 2 0.9] / 2.0}]
set xe [expr {$xnative + [span 2 0.9] / 2.0 + 0.3}]
foreach i {0 1} net {sob sdb} {dict lappend users $net [finger $xp 2 0.35 $i]}
foreach i {0 1} net {so sd} {dict lappend users $net [finger $xnative 2 0.9 $i]}

# band tracks, left edge first
set spans {}
dict for {net xs} $users {
    lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
}
set ends {}
foreach interval [lsort -real -index 0 $spans] {
    lassign $interval x1 x2 net
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] > $x1 - 0.8} {incr k}
    lset ends $k $x2
    set yband($net) [expr {$yn + 1.1 + 0.65 * $k}]
}
set yp [expr {$yn + 1.1 + 0.65 * ([llength $ends] - 1) + 1.1}]

# logic
set drawing 1
set x $xb
foreach entry $columns {set x [column $x {*}$entry]}

# output cascode and switches
set ynative [expr {$yp + 0.65}]
place $cascode $xcascode [expr {$yp + 5.0}]
# A vdda strip beside and under M4 keeps the drivers' edges off b and amp: 0.1 fF from sob to
# b moved q by 0.2 fC in a scratch transient of the extracted block (tt, 1.8 V).
set xshield [expr {$x + 0.55}]
rect m1 [expr {$xshield - 0.115}] [expr {$yp - 0.75}] [expr {$xshield + 0.115}] [expr {$yp + $prow}]
rect m1 [expr {$xshield - 0.115}] [expr {$yp - 0.75}] [expr {$xcascode + [span 1 2] / 2.0}] [expr {$yp - 0.52}]
place $switch_p $xp [expr {$yp + 0.75}]
place $switch_n $xnative $ynative
array set ysteer [list dump [expr {$yp + 0.3}] d [expr {$yp + 0.75}] out [expr {$yp + 1.2}]]

# M4's gate contact is on top, so that amp leaves above the switches and meets no logic net
set yamp [expr {$yp + 10.32}]
via1 $xcascode $yamp
track amp $xcascode $xcascode $yamp

# switch gates down to the band
set gates {}
foreach i {0 1} net {sob sdb} {lappend gates [finger $xp 2 0.35 $i] [expr {$yp - 0.25}] $net}
foreach i {0 1} net {so sd} {lappend gates [finger $xnative 2 0.9 $i] [expr {$ynative - 0.75}] $net}
foreach {xg ycontact net} $gates {
    rect m1 [expr {$xg - 0.085}] [expr {$yband($net) - 0.16}] [expr {$xg + 0.085}] $ycontact
    drop $xg $yband($net)
}

# drain lines
set xsource [stripe $xcascode 1 2 0]
via1 $xsource [expr {$yp + 5.0}]
set xdrain [stripe $xcascode 1 2 1]
via1 $xdrain $ysteer(d)
foreach net {out d dump} j {0 1 2} {
    via1 [stripe $xp 2 0.35 $j] $ysteer($net)
    via1 [stripe $xnative 2 0.9 $j] $ysteer($net)
}
track b $xsource $xsource [expr {$yp + 5.0}]
track d $xdrain [stripe $xnative 2 0.9 1] $ysteer(d)
track out [stripe $xp 2 0.35 0] $xe $ysteer(out)
track dump [stripe $xp 2 0.35 2] $xe $ysteer(dump)

# thick-oxide substrate tap over the native switches
set ysubstrate [expr {$ynative + 0.55 + 0.45 + 0.21}]
tap mvp [expr {$xnative - [span 2 0.9] / 2.0}] [expr {$ysubstrate - 0.21}] [expr {$xnative + [span 2 0.9] / 2.0}] [expr {$ysubstrate + 0.21}]
strap vssa [expr {$xnative + [span 2 0.9] / 2.0}] $ysubstrate

dict for {net xs} $users {
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect m3 [expr {$x1 - 0.165}] [expr {$yband($net) - 0.165}] [expr {$x2 + 0.165}] [expr {$yband($net) + 0.165}]
}
tap p $xb $yb $xe [expr {$yb + 0.42}]
strap vssa $xe [expr {$yb + 0.21}]
set yrail [expr {$yp + $prow}]
tap n $xb $yrail [expr {$xwell - 0.3}] [expr {$yrail + 0.42}]
strap vdda [expr {$xwell - 0.3}] [expr {$yrail + 0.21}]
rect nwell [expr {$xb - 0.4}] [expr {$yp - 1.0}] $xwell [expr {$yrail + 0.8}]

# en takes its own spine over the first column to the top edge, away from the band and from
# the amplifier's bias tracks under the block. Run along the rail to the channel it carried
# 5.8 fF, which shortened every pulse through the kit buffer that drives it. A metal 2 strip on
# the rail stays between amp, which runs just under it, and the logic: 0.35 fF from en to amp
# moved q by 0.34 fC in a scratch transient of the extracted block (tt, 1.8 V).
rect m2 [expr {$xb + 0.4}] [expr {$yrail + 0.07}] $spine(vdda) [expr {$yrail + 0.35}]
set yen [expr {$yrail + 1.1}]
set xen [expr {$xb - 0.1}]
set spine(en) $xen
via1 $xen [expr {$yp - 0.32}]
rect m2 [expr {$xen - 0.14}] [expr {$yp - 0.45}] [expr {$xen + 0.14}] [expr {$yen + 0.14}]
track en $xen $xen $yen
set top [expr {$yen + 0.3}]

# COMPENSATION CAPACITOR
# C1 beside the small rows, so that no signal runs under its bottom plate. Its top plate drops
# to the array's top well tap, and the bottom plate leaves along the lower edge in metal 4.
set cx [expr {$xl + 16.5}]
set cy [expr {$ytap + 16.9}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w 30 l 30
select top cell
edit
select cell probe
set def [instance list celldef]
delete
box values 0 0 0 0
getcell $def child 0 0 parent [format %.3fum $cx] [format %.3fum $cy]
select clear
set xtop [expr {$cx - 12.0}]
rect m4 [expr {$xtop - 0.3}] $ytap [expr {$xtop + 0.3}] [expr {$cy - 14.5}]
via3 $xtop $ytap 0.25
via2 $xtop $ytap
via1 $xtop $ytap
rect m4 [expr {$cx + 15.43}] [expr {$ytap - 0.25}] [expr {$cx + 15.91}] [expr {$cy - 14.5}]
rect m4 [expr {$cx + 15.43}] [expr {$ytap - 0.25}] [expr {$spine(amp) + 0.165}] [expr {$ytap + 0.25}]
via3 $spine(amp) $ytap
lappend reach(amp) $ytap
set top [expr {max($top, $cy + 15.2)}]

# SPINES
# Each spine spans its own vias only, except for the ports: ref and the supplies reach the
# bottom edge, out, dump and en the top edge.
set bottom {ref vdda vssa}
set upper {out dump en}
foreach net $spines {
    set y1 [expr {$net in $bottom ? 0 : [tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set y2 [expr {$net in $upper ? $top : [tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    rect m3 [expr {$spine($net) - 0.2}] $y1 [expr {$spine($net) + 0.2}] $y2
    set span($net) [list $y1 $y2]
}

# PORTS AND NAMED NETS
box values [format %.3fum [expr {$xdrain + 0.5}]] [format %.3fum [expr {$ysteer(d) - 0.14}]] \
    [format %.3fum [expr {$xdrain + 0.8}]] [format %.3fum [expr {$ysteer(d) + 0.14}]]
label d center m2
foreach net [dict keys $users] {
    set x [tcl::mathfunc::min {*}[dict get $users $net]]
    box values [format %.3fum [expr {$x - 0.15}]] [format %.3fum [expr {$yband($net) - 0.15}]] \
        [format %.3fum [expr {$x + 0.15}]] [format %.3fum [expr {$yband($net) + 0.15}]]
    label $net center m3
}
foreach net {out dump en ref vdda vssa a b amp} {
    lassign $span($net) y1 y2
    set y [expr {$net in $upper ? $y2 - 0.5 : $y1}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
}
set i 0
foreach net {out dump en ref vdda vssa} {
    findlabel $net
    port make [incr i]
}

gds write rccm_p.gds
quit -noprompt
