drc off
snap internal
load rccm_n -silent

set device_options {topc 1 botc 0}
source [file join [file dirname [info script]] devices.tcl]

# ROWS
# A device is {type w l nf stripes gates}, with one net for each source or drain stripe
# from the left ("-" inside a series pair) and one gate net, or one for each finger.
# Stripes drop to tracks in the channel under their row and gates rise to the channel
# over it. A tap column joins its row's tracks like a device.
proc dummy {type w l} {
    set bulk [expr {[string match p* $type] ? "vdda" : "vssa"}]
    list $type $w $l 1 [list $bulk $bulk] $bulk
}

# MOS CAPACITORS
# CF on ref and CR on rep, under C1
set rows [list \
    [list tap {nfet_01v8_lvt 20 20 6 {vssa vssa vssa vssa vssa vssa vssa} ref} tap] \
    [list tap {nfet_01v8_lvt 20 20 6 {vssa vssa vssa vssa vssa vssa vssa} rep} tap] \
]

# COMMON CENTROID STACKS
# M1 (reference) and M2 (copy) units in ABBA over two rows for each level of the stacks,
# M1a and M2a in the lower two. A dummy of L = 20 with every terminal on vssa closes each row.
set lowerref {nfet_01v8 8 20 2 {vssa stack_ref vssa} ref}
set lowercopy {nfet_01v8 8 20 2 {vssa stack_copy vssa} ref}
set upperref {nfet_01v8 8 20 2 {stack_ref a stack_ref} ref}
set uppercopy {nfet_01v8 8 20 2 {stack_copy b stack_copy} ref}
set stackdummy [dummy nfet_01v8 8 20]
lappend rows \
    [list tap $stackdummy $lowerref $lowercopy $stackdummy tap] \
    [list tap $stackdummy $lowercopy $lowerref $stackdummy tap] \
    [list tap $stackdummy $upperref $uppercopy $stackdummy tap] \
    [list tap $stackdummy $uppercopy $upperref $stackdummy tap]

# AMPLIFIER LOADS
# M9/M10 and R9/R10 each as ABBA fingers of half width about a shared source.
set loaddummy [dummy nfet_01v8_lvt 0.5 8]
lappend rows [list tap \
    {nfet_01v8 1 2 1 {pb vssa} ref} \
    {nfet_01v8 0.5 4 1 {dump vssa} dump} \
    tap $loaddummy {nfet_01v8_lvt 0.5 8 4 {mirror vssa amp vssa mirror} mirror} $loaddummy \
    tap $loaddummy {nfet_01v8_lvt 0.5 8 4 {rep_mirror vssa rep vssa rep_mirror} rep_mirror} $loaddummy tap]

# NMOS CASCODES AND SWITCHES
# The gate switches, I1 and I2 at the left end, next to M4 and M5, each pfet in the row
# above over its nfet (the space there stands for U1 and U2). Wiring on these nets and on
# go and gd moves the mirror's memory figure: the first cut, with every spine at the right,
# moved it by 9 %. M4 and M5 share the source b in one diffusion between two dummies, and
# R2 is split in two fingers about a tap column.
set cascodedummy [dummy nfet_01v8_lvt 8 2]
set inverter {nfet_01v8 0.5 0.15 1}
lappend rows [list tap \
    {nfet_01v8_lvt 2 0.15 1 {go amp} ao} \
    {nfet_01v8_lvt 2 0.15 1 {go go_switch} dl2b} \
    {nfet_01v8_lvt 4 0.15 1 {go_switch rep} enp} \
    {nfet_01v8_lvt 2 0.15 1 {gd amp} dl1b} \
    {nfet_01v8_lvt 2 0.15 1 {gd gd_switch} dl2} \
    {nfet_01v8_lvt 4 0.15 1 {gd_switch rep} enb} \
    {nfet_01v8 1 2 2 {go - vssa} {dl2b enb}} \
    {nfet_01v8 1 0.15 1 {gd gd_pulldown} dl2} \
    {nfet_01v8 1 0.15 1 {gd_pulldown vssa} enp} \
    tap \
    [concat $inverter {{enb vssa} en}] [concat $inverter {{enp vssa} enb}] \
    tap \
    $cascodedummy {nfet_01v8_lvt 8 2 2 {out b dump} {go gd}} $cascodedummy \
    {nfet_01v8_lvt 8 2 1 {rep_diode br} rep} \
    {nfet_01v8_lvt 5 0.5 8 {a ref a ref a ref a ref a} ref} \
    tap {nfet_01v8 8 14 1 {vssa br} ref} tap {nfet_01v8 8 14 1 {br vssa} ref} tap]

# PMOS SWITCHES AND AMPLIFIERS
# One well on vdda. The input pairs M7/M8 and R7/R8 as ABBA fingers about their tails.
set inverter {pfet_01v8 1 0.15 1}
set pairdummy [dummy pfet_01v8 2 4]
lappend rows [list tap \
    {pfet_01v8_hvt 1 0.15 1 {amp go} aob} \
    {pfet_01v8_hvt 1 0.15 1 {go_switch go} dl2} \
    {pfet_01v8_hvt 4 0.15 1 {rep go_switch} enb} \
    {pfet_01v8_hvt 1 0.15 1 {amp gd} dl1} \
    {pfet_01v8_hvt 1 0.15 1 {gd_switch gd} dl2b} \
    {pfet_01v8_hvt 4 0.15 1 {rep gd_switch} enp} \
    {space 7.83} \
    tap \
    [concat $inverter {{enb vdda} en}] [concat $inverter {{enp vdda} enb}] \
    tap \
    {pfet_01v8_lvt 5 4 2 {vdda dump vdda} pb} \
    {pfet_01v8_lvt 1 4 1 {tail vdda} pb} \
    {pfet_01v8_lvt 1 4 1 {pb vdda} pb} \
    {pfet_01v8_lvt 4 4 1 {rep_diode vdda} rep_diode} \
    {pfet_01v8_lvt 2 4 1 {rep_tail vdda} pb} \
    tap $pairdummy {pfet_01v8 2 4 4 {mirror tail amp tail mirror} {a b b a}} $pairdummy \
    tap $pairdummy {pfet_01v8 2 4 4 {rep_mirror rep_tail rep rep_tail rep_mirror} {a br br a}} $pairdummy \
    tap]

# FLOORPLAN
set x0 0.4
set gap 0.5                ;# field between diffusions in a row
set tapwidth 0.6
set pitch 0.46             ;# track pitch in the channels

# Row widths and heights, the nets of each row's stripes and of its gates
set right 0
set k 0
foreach row $rows {
    set x $x0
    set height 1.0
    set below {}
    set above {}
    set p [expr {[lsearch -glob $row pfet*] >= 0}]
    foreach item $row {
        if {$item eq "tap"} {
            lappend below [expr {$p ? "vdda" : "vssa"}]
            set x [expr {$x + $tapwidth + $gap}]
            continue
        }
        if {[lindex $item 0] eq "space"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item type w l nf stripes gates
        set height [expr {max($height, $w)}]
        foreach net $stripes {if {$net ne "-"} {lappend below $net}}
        lappend above {*}$gates
        set x [expr {$x + [span $nf $l] + $gap}]
    }
    set right [expr {max($right, $x)}]
    set rowheight($k) $height
    set sdnets($k) [lsort -unique $below]
    set gatenets($k) [lsort -unique $above]
    set pwell($k) $p
    incr k
}
set nrows $k

# Heights, bottom up: a tap strip and the stripes' tracks under each row, the gates' tracks over it
set cursor 0.3
for {set k 0} {$k < $nrows} {incr k} {
    set strip($k) $cursor
    set n [llength $sdnets($k)]
    set bottom($k) [expr {$cursor + 0.5 + $pitch * $n + 0.7}]
    set i 0
    foreach net $sdnets($k) {
        dict set track($k,sd) $net [expr {$bottom($k) - 0.7 - $pitch * $i}]
        incr i
    }
    set top [expr {$bottom($k) + $rowheight($k)}]
    set i 0
    foreach net $gatenets($k) {
        dict set track($k,gate) $net [expr {$top + 1.0 + $pitch * $i}]
        incr i
    }
    set cursor [expr {$top + 1.0 + $pitch * $i + 0.3}]
}
set ytop [expr {$cursor + 0.3}]

# Nets on more than one track, and every port or probed net, get a metal 3 spine. vdda,
# ref, vssa, out and amp run over the right end of the rows, clear of C1, with ref between
# the supplies. Every other spine runs beside its own vias.
set count [dict create]
foreach key [array names track] {
    foreach net [dict keys $track($key)] {dict incr count $net}
}
set bank {vdda ref vssa out amp}
set local {}
dict for {net n} $count {
    if {$net ni $bank && ($n > 1 || $net in {en a b go ao aob gd rep enb dl1 dl1b dl2 dl2b})} {
        lappend local $net
    }
}
set i 0
foreach net $bank {
    set spine($net) [expr {$right - 0.8 * ([llength $bank] - $i)}]
    incr i
}

# DEVICES AND THEIR DROPS
# Every via a track collects widens the span that the track is drawn over.
proc reach {key net x} {
    global leftmost rightmost
    set id "$key $net"
    if {![info exists leftmost($id)]} {
        set leftmost($id) $x
        set rightmost($id) $x
    }
    set leftmost($id) [expr {min($leftmost($id), $x)}]
    set rightmost($id) [expr {max($rightmost($id), $x)}]
}

for {set k 0} {$k < $nrows} {incr k} {
    set x $x0
    set yb $bottom($k)
    set lift [expr {$pwell($k) ? 0.045 : 0}]
    foreach item [lindex $rows $k] {
        if {$item eq "tap"} {
            set net [expr {$pwell($k) ? "vdda" : "vssa"}]
            tap [expr {$pwell($k) ? "n" : "p"}] $x $strip($k) [expr {$x + $tapwidth}] [expr {$yb + $rowheight($k)}]
            set xc [expr {$x + $tapwidth / 2.0}]
            set yt [dict get $track($k,sd) $net]
            via1 $xc $yt
            reach "$k,sd" $net $xc
            set x [expr {$x + $tapwidth + $gap}]
            continue
        }
        if {[lindex $item 0] eq "space"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item type w l nf stripes gates
        set xc [expr {$x + [span $nf $l] / 2.0}]
        place [generate $type w $w l $l nf $nf] $xc [expr {$yb + $w / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $stripes $j]
            if {$net eq "-"} continue
            set xs [stripe $xc $nf $l $j]
            set yt [dict get $track($k,sd) $net]
            rect m1 [expr {$xs - 0.115}] [expr {$yt - 0.16}] [expr {$xs + 0.115}] [expr {$yb + 0.1}]
            via1 $xs $yt
            reach "$k,sd" $net $xs
        }
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates [expr {[llength $gates] == 1 ? 0 : $i}]]
            set xg [finger $xc $nf $l $i]
            set yt [dict get $track($k,gate) $net]
            rect m1 [expr {$xg - 0.085}] [expr {$yb + $w + 0.2 + $lift}] [expr {$xg + 0.085}] [expr {$yt + 0.16}]
            via1 $xg $yt
            reach "$k,gate" $net $xg
        }
        set x [expr {$x + [span $nf $l] + $gap}]
    }
    # The tap strip under the row is on local interconnect alone, so that the drops can
    # cross it. The tap columns take it to the tracks.
    set kind [expr {$pwell($k) ? "nsd" : "psd"}]
    rect $kind $x0 $strip($k) [expr {$x - $gap}] [expr {$strip($k) + 0.5}]
    rect li $x0 $strip($k) [expr {$x - $gap}] [expr {$strip($k) + 0.5}]
    rect [expr {$pwell($k) ? "nsc" : "psc"}] [expr {$x0 + 0.12}] [expr {$strip($k) + 0.12}] [expr {$x - $gap - 0.12}] [expr {$strip($k) + 0.38}]
    if {$pwell($k)} {
        rect nwell [expr {$x0 - 0.4}] [expr {$strip($k) - 0.4}] [expr {$x - $gap + 0.4}] [expr {$yb + $rowheight($k) + 0.9}]
    }
}

# DELAY CHAIN
# D1 to D3 and E1 to E5 as one strip over the top channel, each pfet over its nfet with the
# gates joined straight across and each output carried in metal 2 to the next input, so
# that the weak delay inverters drive little more than the next gate. E6 and E7 (aob, ao)
# follow at its end. enb comes in, and the outputs that the switches need leave on spines
# that start in the strip.
set chain {
    delay1 {0.42 0.42 0.15} delay2 {0.42 0.42 0.15} dl1 {0.42 0.42 0.15} dl1b {0.5 1 0.15}
    chain2 {0.5 1 0.15} chain3 {0.5 1 0.15} dl2 {0.5 1 0.15} dl2b {0.5 1 0.15}
    aob {0.5 1 0.15} ao {0.5 1 0.15}
}
set ybase [expr {$ytop + 0.5}]          ;# vssa rail
set yn [expr {$ybase + 1.0}]            ;# bottom of the nfets
set yp [expr {$yn + 2.5}]               ;# bottom of the pfets
set lane [expr {$yn + 1.3}]             ;# links from each output to the next input
set exit [expr {$yn + 1.75}]            ;# spines leave the outputs here
set x [expr {$x0 + 1.5}]
set xstart $x
set previous {}
set input enb
foreach {net size} $chain {
    lassign $size wn wp l
    if {$net eq "aob"} {set x [expr {$x + 0.6}]}   ;# room for the bridge beside dl2b's spine
    set x [expr {$x + [span 1 $l] / 2.0}]
    place [generate nfet_01v8 w $wn l $l nf 1] $x [expr {$yn + $wn / 2.0}]
    place [generate pfet_01v8 w $wp l $l nf 1 topc 0 botc 1] $x [expr {$yp + $wp / 2.0}]
    set xs [stripe $x 1 $l 0]
    set xd [stripe $x 1 $l 1]
    rect m1 [expr {$xs - 0.115}] [expr {$ybase + 0.25}] [expr {$xs + 0.115}] [expr {$yn + 0.1}]
    rect m1 [expr {$xs - 0.115}] [expr {$yp + $wp - 0.1}] [expr {$xs + 0.115}] [expr {$yp + 1.75}]
    rect m1 [expr {$x - 0.085}] [expr {$yn + $wn + 0.2}] [expr {$x + 0.085}] [expr {$yp - 0.2}]
    rect m1 [expr {$x - 0.63}] [expr {$lane - 0.16}] [expr {$x + 0.085}] [expr {$lane + 0.16}]
    via1 [expr {$x - 0.5}] $lane
    via1 $xd [expr {$yn + $wn / 2.0}]
    via1 $xd [expr {$yp + $wp / 2.0}]
    rect m2 [expr {$xd - 0.14}] [expr {$yn + $wn / 2.0}] [expr {$xd + 0.14}] [expr {$yp + $wp / 2.0}]
    if {$previous eq ""} {
        via2 [expr {$x - 0.5}] $lane
        set spine($input) [expr {$x - 0.5}]
        lappend ends($input) $lane
    } elseif {$net eq "aob"} {
        # E6 takes dl1 over a metal 3 bridge above the strip, clear of the spines below it
        set bridge [expr {$yp + 2.6}]
        via2 [expr {$x - 0.5}] $lane
        rect m3 [expr {$x - 0.7}] [expr {$lane - 0.2}] [expr {$x - 0.3}] [expr {$bridge + 0.2}]
        rect m3 [expr {$spine(dl1) - 0.2}] [expr {$bridge - 0.2}] [expr {$x - 0.3}] [expr {$bridge + 0.2}]
        lappend ends(dl1) $bridge
    } else {
        rect m2 [expr {$previous - 0.14}] [expr {$lane - 0.14}] [expr {$x - 0.5}] [expr {$lane + 0.14}]
    }
    if {$net in {dl1 dl1b dl2 dl2b aob ao}} {
        via2 $xd $exit
        set spine($net) $xd
        lappend ends($net) $exit
    }
    set previous $xd
    set x [expr {$x + [span 1 $l] / 2.0 + 0.6}]
}
set xend [expr {$x - 0.6}]
tap p $xstart $ybase $xend [expr {$ybase + 0.5}]
tap n $xstart [expr {$yp + 1.5}] $xend [expr {$yp + 2.0}]
rect nwell [expr {$xstart - 0.5}] [expr {$yp - 0.9}] [expr {$xend + 0.5}] [expr {$yp + 2.4}]
foreach {net y} [list vssa [expr {$ybase + 0.25}] vdda [expr {$yp + 1.75}]] {
    rect m1 $xend [expr {$y - 0.25}] [expr {$spine($net) + 0.13}] [expr {$y + 0.25}]
    via1 $spine($net) $y
    via2 $spine($net) $y
    lappend ends($net) $y
}
set ytop [expr {$yp + 3.3}]

# Local spines take the free place nearest the middle of their vias, 0.8 um from any other,
# on a 10 nm grid, and to the right of C1 if they reach down beside it.
set xcap $x0
set ycap [expr {[dict get $track(0,sd) vssa] + 1.0}]
set captop [expr {$ycap + 57.0}]
set capright [expr {$xcap + 58.5}]
set placed {}
foreach net $local {
    if {[info exists spine($net)]} continue
    set sum 0.0
    set n 0
    set low 1e9
    foreach id [array names leftmost "* $net"] {
        set sum [expr {$sum + ($leftmost($id) + $rightmost($id)) / 2.0}]
        set low [expr {min($low, [dict get $track([lindex $id 0]) $net])}]
        incr n
    }
    lappend placed [list $net [expr {round($sum / $n * 100) / 100.0}] $low]
}
set taken [lmap net [concat $bank {enb dl1 dl1b dl2 dl2b aob ao}] {set spine($net)}]
foreach entry [lsort -real -index 1 $placed] {
    lassign $entry net centre low
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$centre + 0.1 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set clear [expr {$low > $captop || $x > $capright}]
        foreach other $taken {
            if {abs($x - $other) < 0.79} {set clear 0; break}
        }
        if {$clear} break
    }
    set spine($net) $x
    lappend taken $x
}
set spines [concat $bank $local]

# TRACKS
foreach id [array names leftmost] {
    lassign $id key net
    set y [dict get $track($key) $net]
    set x1 [expr {$leftmost($id) - 0.16}]
    set x2 [expr {$rightmost($id) + 0.16}]
    if {[info exists spine($net)]} {
        set x1 [expr {min($x1, $spine($net) - 0.185)}]
        set x2 [expr {max($x2, $spine($net) + 0.185)}]
        via2 $spine($net) $y
        lappend ends($net) $y
    }
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# COMPENSATION CAPACITOR
# C1 sits over the left end of the MOS capacitor rows, where only metal 1 and 2 run.
# Its bottom plate takes vssa from the lowest track and its top plate leaves in metal 4.
# The generator stops a side at 30 um unless wmax and lmax are raised with it.
box values [format %.3fum $xcap] [format %.3fum $ycap] [format %.3fum $xcap] [format %.3fum $ycap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 56 l 56 wmax 56 lmax 56
select top cell
edit
set yv [dict get $track(0,sd) vssa]
rect m3 [expr {$xcap + 2.0}] [expr {$yv - 0.2}] [expr {$xcap + 8.0}] [expr {$ycap + 0.1}]
for {set i 0} {$i < 8} {incr i} {via2 [expr {$xcap + 2.4 + 0.74 * $i}] $yv}
set yamp [expr {$ycap + 57.5}]
rect m4 [expr {$xcap + 20.0}] [expr {$ycap + 55.0}] [expr {$xcap + 24.0}] [expr {$yamp + 0.5}]
rect m4 [expr {$xcap + 20.0}] [expr {$yamp - 0.5}] [expr {$spine(amp) + 0.2}] [expr {$yamp + 0.5}]
via3 $spine(amp) $yamp 0.2
lappend ends(amp) $yamp

# SPINES
# out (facing the plate) and en leave at the top edge, the other ports at the bottom edge,
# which faces the trim mirror.
foreach net {out en} {lappend ends($net) $ytop}
foreach net {ref vdda vssa} {lappend ends($net) 0}
foreach net $spines {
    set low [expr {max(0, [tcl::mathfunc::min {*}$ends($net)] - 0.2)}]
    set high [expr {min($ytop, [tcl::mathfunc::max {*}$ends($net)] + 0.2)}]
    rect m3 [expr {$spine($net) - 0.2}] $low [expr {$spine($net) + 0.2}] $high
    set middle($net) [expr {($low + $high) / 2.0}]
}

# PORTS
set i 0
foreach net {out en ref vdda vssa} {
    set y [expr {$net in {out en} ? $ytop - 0.5 : 0}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
    port make [incr i]
}
foreach net {a b amp go ao aob gd rep} {
    set y $middle($net)
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "rccm_n: [magic::i2u [expr {$x2 - $x1}]] x [magic::i2u [expr {$y2 - $y1}]] um, [llength $spines] spines"
gds write rccm_n.gds
quit -noprompt
