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

# COMMON CENTROID STACKS
# M1 (reference) and M2 (copy) units in ABBA over two rows for each level of the stacks,
# M1a and M2a in the lower two. A dummy of L = 20 with every terminal on vssa closes each row.
set lowerref {nfet_01v8 8 20 2 {vssa stack_ref vssa} ref}
set lowercopy {nfet_01v8 8 20 2 {vssa stack_copy vssa} ref}
set upperref {nfet_01v8 8 20 2 {stack_ref a stack_ref} ref}
set uppercopy {nfet_01v8 8 20 2 {stack_copy b stack_copy} ref}
set stackdummy [dummy nfet_01v8 8 20]
set rows [list \
    [list tap $stackdummy $lowerref $lowercopy $stackdummy tap] \
    [list tap $stackdummy $lowercopy $lowerref $stackdummy tap] \
    [list tap $stackdummy $upperref $uppercopy $stackdummy tap] \
    [list tap $stackdummy $uppercopy $upperref $stackdummy tap] \
]

# AMPLIFIER LOADS AND DIODE TOP
# M9/M10 as ABBA fingers of half width about a shared source, M3 in eight fingers.
set loaddummy [dummy nfet_01v8_lvt 0.5 8]
lappend rows [list tap \
    {nfet_01v8 1 2 1 {pb vssa} ref} \
    tap $loaddummy {nfet_01v8_lvt 0.5 8 4 {mirror vssa amp vssa mirror} mirror} $loaddummy \
    tap {nfet_01v8_lvt 5 0.5 8 {a ref a ref a ref a ref a} ref} tap]

# PMOS BIAS AND INPUT PAIR
# One well on vdda. The input pair M7/M8 as ABBA fingers about its tail.
set pairdummy [dummy pfet_01v8 2 4]
lappend rows [list tap \
    {pfet_01v8_lvt 1 4 1 {tail vdda} pb} \
    {pfet_01v8_lvt 1 4 1 {pb vdda} pb} \
    tap $pairdummy {pfet_01v8 2 4 4 {mirror tail amp tail mirror} {a b b a}} $pairdummy \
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

# Nets on more than one track, and the probed nets a and b, get a metal 3 spine. vssa, ref,
# vdda and amp run over the right end of the rows, right of C1, with ref between the
# supplies. b's spine rises to M4's source, and every other spine runs beside its own vias.
set count [dict create]
foreach key [array names track] {
    foreach net [dict keys $track($key)] {dict incr count $net}
}
set bank {vssa ref vdda amp}
set local {}
dict for {net n} $count {
    if {$net ni $bank && ($n > 1 || $net in {a b})} {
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

# ENABLE LOGIC AND STEERING
# Standard-cell style, as in the source mirror: nfets hang from yn over a vssa rail, pfets
# stand on yp under a vdda rail, and the nets run on metal 3 tracks in the band between
# them, each track only as long as its users. The transmission gates follow the drivers and
# M4 ends the block beside them, so that d is a few um of metal 2 and M4's gate takes amp
# from C1's top plate in metal 4. The nfet half is as tall as M4.
proc logicdevice {type w l} {
    set options [expr {[string match p* $type] ? {topc 0 botc 1} : {}}]
    set def [generate $type w $w l $l nf 1 {*}$options]
    set ::width($def) $w
    set ::length($def) $l
    return $def
}

proc use {net args} {
    foreach x $args {dict lappend ::users $net $x}
}

proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

# Metal 2 from a stripe's vias to its net's track
proc line {net x ys} {
    set ys [concat $ys $::yband($net)]
    rect m2 [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] \
        [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
    via2v $x $::yband($net)
}

# An nfet under a pfet of the same length, with one gate net. A supply stripe runs to its
# rail, and two nets never share the x of a stripe.
proc column {x n nstripes p pstripes gate} {
    global yn yp ybase yrail draw
    set l $::length($n)
    if {$::length($p) != $l} {
        error "column at $x: nfet and pfet of different lengths"
    }
    set xc [expr {$x + 0.645 + $l / 2.0}]
    set ends [dict create]
    foreach def [list $n $p] stripes [list $nstripes $pstripes] side {n p} {
        set w $::width($def)
        if {$draw} {
            place $def $xc [expr {$side eq "n" ? $yn - $w / 2.0 : $yp + $w / 2.0}]
        }
        foreach net $stripes j {0 1} {
            set xs [stripe $xc 1 $l $j]
            if {$net eq "vssa"} {
                if {$draw} {rect m1 [expr {$xs - 0.115}] [expr {$ybase + 0.3}] [expr {$xs + 0.115}] [expr {$yn - $w + 0.05}]}
                continue
            }
            if {$net eq "vdda"} {
                if {$draw} {rect m1 [expr {$xs - 0.115}] [expr {$yp + $w - 0.05}] [expr {$xs + 0.115}] [expr {$yrail + 0.1}]}
                continue
            }
            # vias on the two stripes staggered where the device is tall enough
            set offset [expr {0.21 + ($w > 0.9 ? 0.45 * $j : 0)}]
            if {[dict exists $ends $xs] && [lindex [dict get $ends $xs] 0] ne $net} {
                error "column at $x: $net and [lindex [dict get $ends $xs] 0] on one stripe"
            }
            dict lappend ends $xs $net $side $offset
        }
    }
    dict for {xs vias} $ends {
        set net [lindex $vias 0]
        use $net $xs
        if {$draw} {
            set ys [lmap {name side offset} $vias {expr {$side eq "n" ? $yn - $offset : $yp + $offset}}]
            foreach yv $ys {via1 $xs $yv}
            line $net $xs $ys
        }
    }
    use $gate $x
    if {$draw} {
        rect m1 [expr {$x - 0.085}] [expr {$yn + 0.16}] [expr {$xc + 0.1}] [expr {$yn + 0.39}]
        rect m1 [expr {$x - 0.085}] [expr {$yp - 0.435}] [expr {$xc + 0.1}] [expr {$yp - 0.205}]
        rect m1 [expr {$x - 0.085}] [expr {$yn + 0.16}] [expr {$x + 0.085}] [expr {$yp - 0.205}]
        drop $x $::yband($gate)
    }
    return [expr {[stripe $xc 1 $l 1] + 0.6}]
}

# COLUMNS
# {name, nfet w, pfet type and w, length, nfet stripes, pfet stripes, gate}, as named in the
# schematic. The two phases alternate after the splitter, so that no net runs far, and
# each NOR gate takes two columns. Both halves of xd's NOR come before the out drivers: with
# BO between them, so lay beside xd for 1.3 fF.
set stages {
    A   1    pfet_01v8     2.5  0.15 {vssa ena}  {vdda ena}  en
    R1  0.5  pfet_01v8     1.2  0.15 {vssa enr}  {vdda enr}  ena
    R2a 0.65 pfet_01v8     1    0.15 {vssa enc}  {vdda enc}  enr
    R2b 0.65 pfet_01v8     1    0.15 {enc vssa}  {enc vdda}  enr
    SE  0.42 pfet_01v8     1.2  0.18 {vssa et}   {vdda et}   enc
    SQ1 0.84 pfet_01v8     2    0.15 {vssa eq}   {vdda eq}   enc
    DT1 0.42 pfet_01v8     0.84 0.15 {vssa et1}  {vdda et1}  et
    SQ2 0.84 pfet_01v8     2    0.15 {vssa ec}   {vdda ec}   eq
    DT2 0.42 pfet_01v8     0.84 0.15 {vssa etd}  {vdda etd}  et1
    DC1 0.42 pfet_01v8     0.84 0.15 {vssa ec1}  {vdda ec1}  ec
    GOb 0.5  pfet_01v8     2    0.15 {vssa xo}   {xom vdda}  etd
    DC2 0.42 pfet_01v8     0.84 0.15 {vssa ecd}  {vdda ecd}  ec1
    GOa 0.5  pfet_01v8     2    0.15 {xo vssa}   {xo xom}    et
    GDb 0.5  pfet_01v8     2    0.15 {vssa xd}   {xdm vdda}  ecd
    GDa 0.5  pfet_01v8     2    0.15 {xd vssa}   {xd xdm}    ec
    BO  1    pfet_01v8     2.5  0.15 {vssa so}   {vdda so}   xo
    FO  1    pfet_01v8     2.5  0.15 {vssa sob}  {vdda sob}  so
    BD  1    pfet_01v8     2.5  0.15 {vssa sd}   {vdda sd}   xd
    FD  1    pfet_01v8     2.5  0.15 {vssa sdb}  {vdda sdb}  sd
}
set cascode [generate nfet_01v8_lvt w 8 l 2 nf 1 topc 0 botc 1]
set switch_n [generate nfet_03v3_nvt w 1.1 l 0.9 nf 2]
set switch_p [generate pfet_01v8_lvt w 1.5 l 0.35 nf 2 topc 0 botc 1]

# TRACKS IN THE BAND
# Each net takes the lowest track where it meets no other. Beside the switches the n gates
# must lie under out and dump, and the p gates over them, with dump under out because it
# leaves further right.
proc overlaps {net level} {
    lassign $::span($net) left right
    foreach other [array names ::level] {
        lassign $::span($other) otherleft otherright
        if {$::level($other) == $level && $left < $otherright + 0.7 && $otherleft < $right + 0.7} {
            return 1
        }
    }
    return 0
}

proc assign {net floor} {
    set level $floor
    while {[overlaps $net $level]} {incr level}
    set ::level($net) $level
}

# Two passes: the first finds the users of each track, the second draws.
set ybase [expr {$ytop + 0.2}]
set yn [expr {$ybase + 9.3}]
set xcap [expr {$spine(vssa) - 0.7 - 31.86}]    ;# C1's cell is 31.86 x 30.4 um
set ycap $strip(4)
set users [dict create]
foreach draw {0 1} {
    set x [expr {$draw ? $xb : 0}]
    set xstart $x
    use en [expr {$x - 0.6}]
    foreach {name wn ptype wp l nstripes pstripes gate} $stages {
        set x [column $x [logicdevice nfet_01v8 $wn $l] $nstripes [logicdevice $ptype $wp $l] $pstripes $gate]
    }

    # SWITCHES AND M4
    # The switches' fingers share d's stripe in the middle, with M4's drain 0.6 um of field to
    # their right, so that no logic track runs over M4's gate. Their dump side faces FD,
    # whose output coupled 0.7 fF into out when out faced it and moved the charge into out
    # per pulse from 0.49 fC (schematic) to 0.30 fC; with dump there it is 0.41 fC (scratch
    # transients at tt, 200 ns pulses into held pins).
    set xt [expr {$x + 1.48}]
    set xdrain [expr {$xt + 2.08}]
    set xm [expr {$xdrain + 1.145}]
    set xsource [expr {$xm + 1.145}]
    set xout [expr {$xt + 1.9}]
    set xdump [expr {$xt + 2.7}]
    # The dump gates' tracks run on past d's riser as the out gates' do, so that both couple
    # to d about alike, 0.17 against 0.20 fF on the native gates and 0.11 against 0.10 fF on
    # the low-Vt ones.
    use sd [expr {$xt - 0.595}] [expr {$xt + 0.595}]
    use so [expr {$xt + 0.595}]
    use sdb [expr {$xt - 1.14}] [expr {$xt + 1.14}]
    use sob [expr {$xt + 1.14}]
    use dump [expr {$xt - 1.19}] [expr {$xt - 0.64}] $xdump
    use out [expr {$xt + 0.64}] [expr {$xt + 1.19}] $xout
    set xe [expr {$xsource + 0.6}]
    if {$draw} {
        # source down to b's spine, gate into C1's top plate
        place $cascode $xm [expr {$yn - 4.0}]
        set ysource [expr {$yn - 7.6}]
        drop $xsource $ysource
        set spine(b) $xsource
        lappend ends(b) $ysource
        set yamp [expr {$yn - 8.32}]
        if {$yamp < $ycap + 0.7 || $yamp > $ycap + 29.7} {
            error "M4's gate at $yamp misses C1's top plate"
        }
        drop $xm $yamp
        via3 $xm $yamp 0.2
        rect m3 [expr {$xm - 0.25}] [expr {$yamp - 0.25}] [expr {$xm + 0.25}] [expr {$yamp + 0.25}]
        rect m4 [expr {$xm - 0.165}] [expr {$yamp - 0.25}] [expr {$xcap + 1.0}] [expr {$yamp + 0.25}]

        # d from the shared stripes down and under the nfets' out stripe to M4's drain
        set yd [expr {$yn - 1.5}]
        via1 $xdrain $yd
        rect m2 [expr {$xt - 0.14}] [expr {$yd - 0.14}] [expr {$xdrain + 0.16}] [expr {$yd + 0.14}]
        rect m2 [expr {$xt - 0.14}] [expr {$yd - 0.14}] [expr {$xt + 0.14}] [expr {$yp + 0.34}]
        place $switch_n $xt [expr {$yn - 0.55}]
        place $switch_p $xt [expr {$yp + 0.75}]
        via1 $xt [expr {$yn - 0.3}]
        via1 $xt [expr {$yp + 0.21}]
        foreach net {dump out} sign {-1 1} {
            set xs [expr {$xt + $sign * 1.19}]
            via1 $xs [expr {$yn - 0.3}]
            line $net $xs [expr {$yn - 0.3}]
            set xs [expr {$xt + $sign * 0.64}]
            via1 $xs [expr {$yp + 0.21}]
            line $net $xs [expr {$yp + 0.21}]
        }
        foreach net {sd so} sign {-1 1} {
            set xg [expr {$xt + $sign * 0.595}]
            rect m1 [expr {$xg - 0.085}] [expr {$yn + 0.16}] [expr {$xg + 0.085}] [expr {$yband($net) + 0.16}]
            drop $xg $yband($net)
        }
        # the pfets' gates turn outwards, clear of the stripes' lines
        foreach net {sdb sob} sign {-1 1} {
            set xf [expr {$xt + $sign * 0.32}]
            set xg [expr {$xt + $sign * 1.14}]
            rect m1 [expr {min($xf, $xg) - 0.1}] [expr {$yp - 0.435}] [expr {max($xf, $xg) + 0.1}] [expr {$yp - 0.205}]
            rect m1 [expr {$xg - 0.085}] [expr {$yband($net) - 0.16}] [expr {$xg + 0.085}] [expr {$yp - 0.205}]
            drop $xg $yband($net)
        }
    } else {
        dict for {net xs} $users {
            set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set steering {dump out sob sdb}
        set order [lsort -real -index 1 [lmap net [dict keys $users] {
            if {$net in $steering} continue
            list $net [lindex $span($net) 0]
        }]]
        foreach item $order {assign [lindex $item 0] 0}
        assign dump [expr {max($level(so), $level(sd)) + 1}]
        assign out [expr {$level(dump) + 1}]
        assign sob [expr {$level(out) + 1}]
        assign sdb [expr {$level(out) + 1}]
        set highest [tcl::mathfunc::max {*}[lmap net [array names level] {set level($net)}]]
        foreach net [array names level] {
            set yband($net) [expr {$yn + 1.1 + 0.65 * $level($net)}]
        }
        # no track above a net may cross the place where it leaves
        foreach {net exit} [list en -0.6 out [expr {$xout - $xstart}] dump [expr {$xdump - $xstart}]] {
            foreach other [array names level] {
                lassign $span($other) left right
                if {$other ne $net && $level($other) > $level($net) && $left < $exit + 0.7 && $exit < $right + 0.7} {
                    error "$other crosses the exit of $net"
                }
            }
        }
        set yp [expr {$yn + 1.1 + 0.65 * $highest + 1.1}]
        set yrail [expr {$yp + 3.0}]
        set xb [expr {$xcap - 0.8 - ($xe - $xstart)}]   ;# b's spine keeps 1.34 um from C1 (capm.11)
        set users [dict create]
    }
}

# BAND AND EXITS
dict for {net xs} $users {
    set y $yband($net)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$y - 0.165}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$y + 0.165}]
}
foreach net {en out dump} x [list [expr {$xb - 0.6}] $xout $xdump] {
    set spine($net) $x
    lappend ends($net) $yband($net)
}

# RAILS AND WELL
tap p $xb $ybase $xe [expr {$ybase + 0.42}]
tap n $xb $yrail $xe [expr {$yrail + 0.42}]
rect nwell [expr {$xb - 0.4}] [expr {$yp - 1.0}] [expr {$xe + 0.4}] [expr {$yrail + 0.8}]
foreach {net y} [list vssa [expr {$ybase + 0.21}] vdda [expr {$yrail + 0.21}]] {
    rect m1 $xe [expr {$y - 0.21}] [expr {$spine($net) + 0.13}] [expr {$y + 0.21}]
    via1 $spine($net) $y
    via2 $spine($net) $y
    lappend ends($net) $y
}

# COMPENSATION CAPACITOR
# C1 stands beside the logic block, where only the tracks to the bank run under it. Its
# bottom plate meets vssa's spine in metal 3, and its top plate reaches amp's spine over
# the top in metal 4.
box values [format %.3fum $xcap] [format %.3fum $ycap] [format %.3fum $xcap] [format %.3fum $ycap]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 30 l 30
select top cell
edit
set ymiddle [expr {$ycap + 15.2}]
rect m3 [expr {$xcap + 31.5}] [expr {$ymiddle - 1.0}] [expr {$spine(vssa) + 0.2}] [expr {$ymiddle + 1.0}]
lappend ends(vssa) $ymiddle
set yamp [expr {$ycap + 31.0}]
rect m4 [expr {$xcap + 14.0}] [expr {$ycap + 29.5}] [expr {$xcap + 18.0}] [expr {$yamp + 0.25}]
rect m4 [expr {$xcap + 14.0}] [expr {$yamp - 0.25}] [expr {$spine(amp) + 0.2}] [expr {$yamp + 0.25}]
via3 $spine(amp) $yamp 0.2
lappend ends(amp) $yamp
set ytop [expr {max($yrail + 0.92, $ycap + 31.6)}]

# Local spines take the free place nearest the middle of their vias, 0.8 um from any other,
# on a 10 nm grid, and clear of C1.
set captop [expr {$ycap + 30.4}]
set capright [expr {$xcap + 31.86}]
set placed {}
foreach net $local {
    if {[info exists spine($net)]} continue
    set sum 0.0
    set n 0
    set low 1e9
    set high -1e9
    foreach id [array names leftmost "* $net"] {
        set sum [expr {$sum + ($leftmost($id) + $rightmost($id)) / 2.0}]
        set y [dict get $track([lindex $id 0]) $net]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
        incr n
    }
    lappend placed [list $net [expr {round($sum / $n * 100) / 100.0}] $low $high]
}
set taken [lmap net [concat $bank b] {set spine($net)}]
foreach entry [lsort -real -index 1 $placed] {
    lassign $entry net centre low high
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$centre + 0.1 * ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set clear [expr {$high < $ycap - 0.5 || $low > $captop + 0.5 || $x < $xcap - 0.8 || $x > $capright + 0.8}]
        foreach other $taken {
            if {abs($x - $other) < 0.79} {set clear 0; break}
        }
        if {$clear} break
    }
    set spine($net) $x
    lappend taken $x
}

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

# SPINES
# out, dump and en leave at the top edge, the other ports at the bottom edge, which faces
# the trim mirror.
set exits {out dump en}
set spines [concat $bank $local $exits]
foreach net $exits {lappend ends($net) $ytop}
foreach net {ref vdda vssa} {lappend ends($net) 0}
foreach net $spines {
    # an exit starts flush with its track, 0.3 um over the track under it
    set low [expr {max(0, [tcl::mathfunc::min {*}$ends($net)] - ($net in $exits ? 0.165 : 0.2))}]
    set high [expr {min($ytop, [tcl::mathfunc::max {*}$ends($net)] + 0.2)}]
    rect m3 [expr {$spine($net) - 0.2}] $low [expr {$spine($net) + 0.2}] $high
    set middle($net) [expr {($low + $high) / 2.0}]
}

# PORTS
set i 0
foreach net {out dump en ref vdda vssa} {
    set y [expr {$net in $exits ? $ytop - 0.5 : 0}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
    port make [incr i]
}
foreach net {a b amp} {
    set y $middle($net)
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
}
box values [format %.3fum [expr {$xt - 0.14}]] [format %.3fum [expr {$yd - 0.14}]] \
    [format %.3fum [expr {$xt + 0.14}]] [format %.3fum [expr {$yd + 0.14}]]
label d center m2

select top cell
lassign [box values] x1 y1 x2 y2
puts "rccm_n: [magic::i2u [expr {$x2 - $x1}]] x [magic::i2u [expr {$y2 - $y1}]] um, [llength $spines] spines, [expr {$highest + 1}] tracks in the band"
gds write rccm_n.gds
quit -noprompt
