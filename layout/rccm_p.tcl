drc off
snap internal
load rccm_p -silent

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap strip on local interconnect and metal 1: p, mvp (beside thick-oxide devices) or n
proc tap {kind x1 y1 x2 y2} {
    rect [dict get {p psd mvp mvpsd n nsd} $kind] $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect [dict get {p psc mvp mvpsc n nsc} $kind] {*}$inner
    rect m1 $x1 $y1 $x2 $y2
    rect mcon {*}$inner
}

# One generated cell per device size, placed by the centre of its diffusion
proc generate {type args} {
    set key [list $type {*}$args]
    if {[info exists ::made($key)]} {return $::made($key)}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type probe guard 0 botc 0 {*}$args
    select top cell
    edit
    select cell probe
    set def [instance list celldef]
    delete
    load $def
    box values -200um -200um 200um 200um
    select area nfet,nfetlvt,mvnfet,pfet,pfetlvt,pfethvt
    lassign [select bbox] x1 y1 x2 y2
    set ::origin($def) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
    select clear
    load rccm_p
    set ::made($key) $def
    return $def
}

proc place {def x y} {
    lassign $::origin($def) cx cy
    box values 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum [expr {$x - $cx}]] [format %.3fum [expr {$y - $cy}]]
    select clear
}

# Stripe j and finger i of a device of nf fingers of length l centred on x
proc stripe {x nf l j} {expr {$x - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.145 + $j * ($l + 0.29)}}
proc finger {x nf l i} {expr {[stripe $x $nf $l $i] + 0.145 + $l / 2.0}}
proc span {nf l} {expr {$nf * ($l + 0.29) + 0.29}}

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
# Nets that leave a row go down to metal 3 spines on the right of the block.
set channel 170.0
# The vssa spine separates the analog nets from the logic.
set spines {
    vdda ref a b net1 net2 br rep amp net4 net5 net7 net8 nb net6 net3 out go net13 net15 gd
    vssa en enb enp net9 net10 dl1 dl1b net11 net12 dl2 dl2b aob ao
}
set i 0
foreach net $spines {
    set spine($net) [expr {$channel + 0.4 + 0.8 * $i}]
    incr i
}

# MIRROR ARRAY
# Five rows of two four-finger devices, each two series units back to back on a shared vdda
# stripe: drain, lower finger, middle node, upper finger, vdda, and mirrored. Unit columns
# 0 to 3 take the stacks as below (A = M1a over M1b, B = M2a over M2b), a pattern that is its
# own point mirror, with two units of each stack in every row. A 16 um dummy finger, tied to
# vdda on every terminal, closes each row.
set pattern {
    {A B A B}
    {B A B A}
    {A B B A}
    {A B A B}
    {B A B A}
}
set stack {A {net1 a} B {net2 b}}
set group [generate pfet_01v8_lvt w 16 l 16 nf 4]
set dummy [generate pfet_01v8_lvt w 16 l 16 nf 1]
set xl 1.0
set gap 0.5
set xdummy [list [expr {$xl + [span 1 16] / 2.0}]]
set xgroup [list [expr {$xl + [span 1 16] + $gap + [span 4 16] / 2.0}]]
lappend xgroup [expr {[lindex $xgroup 0] + [span 4 16] + $gap}]
lappend xdummy [expr {[lindex $xgroup 1] + [span 4 16] / 2.0 + $gap + [span 1 16] / 2.0}]
set xr [expr {[lindex $xdummy 1] + [span 1 16] / 2.0}]
set pitch 18.4
# tracks spread over the diffusion, vdda between the amplifier's inputs
set arraytracks {net2 0 b 1 vdda 2 a 3 net1 4 ref 5}
proc ay {y net} {expr {$y - 6.5 + 2.6 * [dict get $::arraytracks $net]}}

for {set r 0} {$r < 5} {incr r} {
    set y [expr {10.0 + $r * $pitch}]
    set nets [dict create vdda {} net1 {} net2 {} a {} b {} ref {}]
    foreach x $xdummy {
        place $dummy $x $y
        tie $x [expr {$y + 8}] 1 16 0 0 0.045
        tie $x [expr {$y + 8}] 1 16 1 0 0.045
        foreach j {0 1} {
            set xs [stripe $x 1 16 $j]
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
            dict lappend nets $net [stripe $x 4 16 $j]
        }
        # gate down from the bar to the ref track over the first finger
        set xf [finger $x 4 16 0]
        rect m1 [expr {$xf - 0.085}] [ay $y ref] [expr {$xf + 0.085}] [expr {$y + 8.3}]
        dict lappend nets ref $xf
    }
    rect m1 [expr {[finger [lindex $xgroup 0] 4 16 0] - 7.98}] [expr {$y + 8.205}] \
        [expr {[finger [lindex $xgroup 1] 4 16 3] + 7.98}] [expr {$y + 8.435}]
    dict for {net xs} $nets {
        foreach x $xs {via1 $x [ay $y $net]}
        track $net $xl $xr [ay $y $net]
    }
}

# n-well taps between the rows, also fed through the dummies' stripes
for {set r 0} {$r <= 5} {incr r} {
    set y [expr {10.0 + $r * $pitch - 9.2}]
    tap n $xl [expr {$y - 0.21}] $xr [expr {$y + 0.21}]
    strap vdda $xr $y
}

# REPLICA COPY, DIODE TOP AND MOS CAPACITOR
# One row of 20 um devices on the array's well: M3, R2 in two fingers, CR in six.
set yt [expr {10.0 + 5 * $pitch - 9.2 + 10.8}]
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

# Track order in a row: the nets of an order list as listed, each shield a line of the tap net,
# then the rest. The cascode gates go and gd swing 0.7 V at every edge, so they have shields
# on both sides and see amp, rep and ref alike.
set sdorder {net3 net4 net5 nb net6 net7 net8 br b out amp rep shield go net13 net15 gd shield}
set gateorder {nb ref rep shield go gd shield}

proc arrange {nets order tapnet} {
    set arranged {}
    foreach net $order {
        if {$net eq "shield" ? [lindex $arranged end] ne "shield" : $net in $nets} {
            lappend arranged $net
        }
    }
    foreach net $nets {
        if {$net ni $order && $net ne $tapnet} {lappend arranged $net}
    }
    if {"shield" ni $arranged} {lappend arranged shield}
    return $arranged
}

# SMALL DEVICE ROWS
# Diffusion tops on one line, drain and source stripes down to tracks below the row, gates up
# to tracks above it, tap strips under the lowest track and over the highest. A device is
# {def nf l w stripe-nets gate-nets}; a gate net equal to its stripe's net is tied there.
proc smallrow {x y kind tapnet spacing devices} {
    set wmax 0
    set sd {}
    set gates {}
    foreach device $devices {
        lassign $device def nf l w stripes gatenets
        set wmax [expr {max($wmax, $w)}]
        foreach net $stripes {if {$net ni $sd} {lappend sd $net}}
        foreach net $gatenets {if {$net ni $gates && $net ni $stripes} {lappend gates $net}}
    }
    set sd [arrange $sd $::sdorder $tapnet]
    set gates [arrange $gates $::gateorder $tapnet]
    set shields {}
    set k 0
    foreach net $sd {
        set yk [expr {$y + 1.15 + 0.46 * $k}]
        if {$net ne "shield"} {
            set ysd($net) $yk
        } elseif {[info exists ysd($tapnet)]} {
            lappend shields $yk
        } else {
            set ysd($tapnet) $yk
        }
        incr k
    }
    set ytop [expr {$y + 1.15 + 0.46 * ($k - 1) + 0.75 + $wmax}]
    set k 0
    foreach net $gates {
        set yk [expr {$ytop + 1.1 + 0.46 * $k}]
        if {$net eq "shield"} {lappend shields $yk} else {set yg($net) $yk}
        incr k
    }

    set users [dict create]
    foreach device $devices {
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
    foreach yk $shields {track $tapnet $x0 $xend $yk}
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

set xs 66.0

# Amplifier input pairs, thick oxide, each in ABBA between dummies; abutted so that their
# thick-oxide marker is one shape
set pair [generate nfet_g5v0d10v5 w 2 l 4 nf 4]
set end [generate nfet_g5v0d10v5 w 2 l 4 nf 1]
smallrow $xs [expr {$ytap + 1.8}] mvp vssa 0.33 [list \
    [list $end 1 4 2 {vssa vssa} vssa] \
    [list $pair 4 4 2 {net4 net5 amp net5 net4} {a b b a}] \
    [list $end 1 4 2 {vssa vssa} vssa] \
    [list $end 1 4 2 {vssa vssa} vssa] \
    [list $pair 4 4 2 {net7 net8 rep net8 net7} {a br br a}] \
    [list $end 1 4 2 {vssa vssa} vssa] \
]

# NMOS: tails and bias, then the enable inverters and the gate switches
set inv_n [generate nfet_01v8 w 0.5 l 0.15 nf 1]
set delay_n [generate nfet_01v8 w 0.42 l 0.5 nf 1]
set switch_n [generate nfet_01v8_lvt w 1 l 0.15 nf 1]
set wide_n [generate nfet_01v8_lvt w 4 l 0.15 nf 1]
smallrow $xs [expr {$rowtop + 1.0}] p vssa 0.6 [list \
    [list [generate nfet_01v8 w 0.5 l 4 nf 1] 1 4 0.5 {net3 vssa} net3] \
    [list [generate nfet_01v8 w 2 l 4 nf 1] 1 4 2 {net5 vssa} nb] \
    [list [generate nfet_01v8 w 1 l 4 nf 1] 1 4 1 {nb vssa} nb] \
    [list [generate nfet_01v8 w 2 l 4 nf 1] 1 4 2 {net6 vssa} net6] \
    [list [generate nfet_01v8 w 8 l 4 nf 1] 1 4 8 {net8 vssa} nb] \
    [list $inv_n 1 0.15 0.5 {enb vssa} en] \
    [list $inv_n 1 0.15 0.5 {enp vssa} enb] \
    [list $delay_n 1 0.5 0.42 {net9 vssa} enb] \
    [list $delay_n 1 0.5 0.42 {net10 vssa} net9] \
    [list $delay_n 1 0.5 0.42 {dl1 vssa} net10] \
    [list $inv_n 1 0.15 0.5 {dl1b vssa} dl1] \
    [list $inv_n 1 0.15 0.5 {net11 vssa} dl1b] \
    [list $inv_n 1 0.15 0.5 {net12 vssa} net11] \
    [list $inv_n 1 0.15 0.5 {dl2 vssa} net12] \
    [list $inv_n 1 0.15 0.5 {dl2b vssa} dl2] \
    [list $inv_n 1 0.15 0.5 {aob vssa} dl1] \
    [list $inv_n 1 0.15 0.5 {ao vssa} aob] \
    [list $switch_n 1 0.15 1 {go amp} ao] \
    [list $switch_n 1 0.15 1 {go net13} dl2b] \
    [list $wide_n 1 0.15 4 {net13 rep} enp] \
    [list $switch_n 1 0.15 1 {gd amp} dl1b] \
    [list $switch_n 1 0.15 1 {gd net15} dl2] \
    [list $wide_n 1 0.15 4 {net15 rep} enb] \
]

# PMOS loads in ABBA between dummies, the output cascode beside its twin on a shared b stripe
set load [generate pfet_01v8_lvt w 1 l 8 nf 4]
set end [generate pfet_01v8_lvt w 1 l 8 nf 1]
smallrow $xs [expr {$rowtop + 1.2}] n vdda 0.6 [list \
    [list $end 1 8 1 {vdda vdda} vdda] \
    [list $load 4 8 1 {net4 vdda amp vdda net4} net4] \
    [list $end 1 8 1 {vdda vdda} vdda] \
    [list [generate pfet_01v8_lvt w 5 l 1 nf 2] 2 1 5 {out b net3} {go gd}] \
    [list [generate pfet_01v8_lvt w 1 l 4 nf 1] 1 4 1 {nb vdda} ref] \
    [list [generate pfet_01v8_lvt w 5 l 1 nf 1] 1 1 5 {net6 br} rep] \
]

# PMOS: replica loads, then the enable inverters and the gate switches, on the same well
set inv_p [generate pfet_01v8 w 1 l 0.15 nf 1]
set delay_p [generate pfet_01v8 w 0.42 l 0.5 nf 1]
set switch_p [generate pfet_01v8_hvt w 1 l 0.15 nf 1]
set wide_p [generate pfet_01v8_hvt w 4 l 0.15 nf 1]
set long_p [generate pfet_01v8_hvt w 1 l 0.35 nf 1]
smallrow $xs [expr {$rowtop + 0.3}] n vdda 0.6 [list \
    [list $end 1 8 1 {vdda vdda} vdda] \
    [list $load 4 8 1 {net7 vdda rep vdda net7} net7] \
    [list $end 1 8 1 {vdda vdda} vdda] \
    [list $inv_p 1 0.15 1 {enb vdda} en] \
    [list $inv_p 1 0.15 1 {enp vdda} enb] \
    [list $delay_p 1 0.5 0.42 {net9 vdda} enb] \
    [list $delay_p 1 0.5 0.42 {net10 vdda} net9] \
    [list $delay_p 1 0.5 0.42 {dl1 vdda} net10] \
    [list $inv_p 1 0.15 1 {dl1b vdda} dl1] \
    [list $inv_p 1 0.15 1 {net11 vdda} dl1b] \
    [list $inv_p 1 0.15 1 {net12 vdda} net11] \
    [list $inv_p 1 0.15 1 {dl2 vdda} net12] \
    [list $inv_p 1 0.15 1 {dl2b vdda} dl2] \
    [list $inv_p 1 0.15 1 {aob vdda} dl1] \
    [list $inv_p 1 0.15 1 {ao vdda} aob] \
    [list $switch_p 1 0.15 1 {amp go} aob] \
    [list $switch_p 1 0.15 1 {net13 go} dl2] \
    [list $wide_p 1 0.15 4 {rep net13} enb] \
    [list $long_p 1 0.35 1 {net14 vdda} enp] \
    [list $long_p 1 0.35 1 {go net14} dl2] \
    [list $switch_p 1 0.15 1 {amp gd} dl1] \
    [list $switch_p 1 0.15 1 {net15 gd} dl2b] \
    [list $wide_p 1 0.15 4 {rep net15} enp] \
    [list $switch_p 1 0.15 1 {net16 vdda} enb] \
    [list $switch_p 1 0.15 1 {gd net16} dl2b] \
]
set top $rowtop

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
foreach net {out en ref vdda vssa a b amp go ao aob gd rep} {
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
