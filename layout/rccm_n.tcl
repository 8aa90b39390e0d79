drc off
snap internal
load rccm_n -silent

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
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc tap {kind x1 y1 x2 y2} {
    rect [dict get {p psd n nsd} $kind] $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect [dict get {p psc n nsc} $kind] {*}$inner
    rect mcon {*}$inner
}

# One generated cell per device size, placed by the centre of its diffusion
proc generate {type args} {
    if {[info exists ::cells([list $type {*}$args])]} {return $::cells([list $type {*}$args])}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type probe guard 0 topc 1 botc 0 {*}$args
    select top cell
    edit
    select cell probe
    set def [instance list celldef]
    delete
    load $def
    box values -200um -200um 200um 200um
    select area nfet,nfetlvt,pfet,pfetlvt,pfethvt
    lassign [select bbox] x1 y1 x2 y2
    set ::origin($def) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
    select clear
    load rccm_n
    set ::cells([list $type {*}$args]) $def
    return $def
}

proc place {def x y} {
    lassign $::origin($def) cx cy
    box values 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum [expr {$x - $cx}]] [format %.3fum [expr {$y - $cy}]]
    select clear
}

proc span {nf l} {expr {$nf * ($l + 0.29) + 0.29}}
proc stripe {x nf l j} {expr {$x - [span $nf $l] / 2.0 + 0.145 + $j * ($l + 0.29)}}
proc finger {x nf l i} {expr {[stripe $x $nf $l $i] + 0.145 + $l / 2.0}}

# ROWS
# A device is {type w l nf stripes gates}: one net per source/drain stripe, left to right
# ("-" for a stripe shared only inside a series pair), and one gate net or one per finger.
# Every row hangs its stripes down to tracks in the channel below and its gates up to
# tracks in the channel above; tap columns join the stripes' tracks like a device.
proc dummy {type w l} {
    set bulk [expr {[string match p* $type] ? "vdda" : "vssa"}]
    list $type $w $l 1 [list $bulk $bulk] $bulk
}

set stacka [list nfet_01v8 8 20 2 {vssa ma vssa}]
set stackb [list nfet_01v8 8 20 2 {vssa mb vssa}]
set topa [list nfet_01v8 8 20 2 {ma a ma}]
set topb [list nfet_01v8 8 20 2 {mb b mb}]
set stackdummy [dummy nfet_01v8 8 20]

set rows [list \
    [list tap {nfet_01v8_lvt 20 20 6 {vssa vssa vssa vssa vssa vssa vssa} ref} tap] \
    [list tap {nfet_01v8_lvt 20 20 6 {vssa vssa vssa vssa vssa vssa vssa} rep} tap] \
]

# COMMON CENTROID STACKS
# M1 (reference) and M2 (copy) units in ABBA over two rows for each level, the bottom
# level (M1a, M2a) below the top level (M1b, M2b); a shorted L = 20 dummy closes each row.
lappend rows \
    [list tap $stackdummy [concat $stacka ref] [concat $stackb ref] $stackdummy tap] \
    [list tap $stackdummy [concat $stackb ref] [concat $stacka ref] $stackdummy tap] \
    [list tap $stackdummy [concat $topa ref] [concat $topb ref] $stackdummy tap] \
    [list tap $stackdummy [concat $topb ref] [concat $topa ref] $stackdummy tap]

# AMPLIFIER LOADS
# M9/M10 and R9/R10 each as ABBA fingers of half width about a shared source.
set load [dummy nfet_01v8_lvt 0.5 8]
lappend rows [list tap \
    {nfet_01v8 1 2 1 {pb vssa} ref} \
    {nfet_01v8 0.5 4 1 {dump vssa} dump} \
    tap $load {nfet_01v8_lvt 0.5 8 4 {ma9 vssa amp vssa ma9} ma9} $load \
    tap $load {nfet_01v8_lvt 0.5 8 4 {rl vssa rep vssa rl} rl} $load tap]

# NMOS CASCODES AND SWITCHES
# R2 in two fingers about a tap column. M4 and M5 share the source b in one diffusion
# between two dummies.
set cascode [dummy nfet_01v8_lvt 4 1]
set inv {nfet_01v8 0.5 0.15 1}
set slow {nfet_01v8 0.42 0.5 1}
lappend rows [list tap \
    {nfet_01v8 8 14 1 {vssa br} ref} tap {nfet_01v8 8 14 1 {br vssa} ref} tap \
    {nfet_01v8_lvt 5 0.5 8 {a ref a ref a ref a ref a} ref} \
    $cascode {nfet_01v8_lvt 4 1 2 {out b dump} {go gd}} $cascode \
    {nfet_01v8_lvt 4 1 1 {rd br} rep} \
    tap \
    {nfet_01v8_lvt 2 0.15 1 {go amp} ao} \
    {nfet_01v8_lvt 2 0.15 1 {go so} dl2b} \
    {nfet_01v8_lvt 4 0.15 1 {so rep} enp} \
    {nfet_01v8 1 2 2 {go - vssa} {dl2b enb}} \
    {nfet_01v8_lvt 2 0.15 1 {gd amp} dl1b} \
    {nfet_01v8_lvt 2 0.15 1 {gd sd} dl2} \
    {nfet_01v8_lvt 4 0.15 1 {sd rep} enb} \
    {nfet_01v8 1 0.15 1 {gd ud} dl2} \
    {nfet_01v8 1 0.15 1 {ud vssa} enp} \
    tap \
    [concat $inv {{enb vssa} en}] [concat $inv {{enp vssa} enb}] \
    [concat $slow {{d1 vssa} enb}] [concat $slow {{d2 vssa} d1}] [concat $slow {{dl1 vssa} d2}] \
    [concat $inv {{dl1b vssa} dl1}] [concat $inv {{e2 vssa} dl1b}] [concat $inv {{e3 vssa} e2}] \
    [concat $inv {{dl2 vssa} e3}] [concat $inv {{dl2b vssa} dl2}] \
    [concat $inv {{aob vssa} dl1}] [concat $inv {{ao vssa} aob}] \
    tap]

# PMOS ROW
# One well on vdda. The input pairs M7/M8 and R7/R8 as ABBA fingers about their tails.
set pair [dummy pfet_01v8 2 4]
set inv {pfet_01v8 1 0.15 1}
set slow {pfet_01v8 0.42 0.5 1}
lappend rows [list tap \
    {pfet_01v8_lvt 5 4 2 {vdda dump vdda} pb} \
    {pfet_01v8_lvt 1 4 1 {tail vdda} pb} \
    {pfet_01v8_lvt 1 4 1 {pb vdda} pb} \
    {pfet_01v8_lvt 4 4 1 {rd vdda} rd} \
    {pfet_01v8_lvt 2 4 1 {rtail vdda} pb} \
    tap $pair {pfet_01v8 2 4 4 {ma9 tail amp tail ma9} {a b b a}} $pair \
    tap $pair {pfet_01v8 2 4 4 {rl rtail rep rtail rl} {a br br a}} $pair \
    tap \
    {pfet_01v8_hvt 1 0.15 1 {amp go} aob} \
    {pfet_01v8_hvt 1 0.15 1 {so go} dl2} \
    {pfet_01v8_hvt 4 0.15 1 {rep so} enb} \
    {pfet_01v8_hvt 1 0.15 1 {amp gd} dl1} \
    {pfet_01v8_hvt 1 0.15 1 {sd gd} dl2b} \
    {pfet_01v8_hvt 4 0.15 1 {rep sd} enp} \
    tap \
    [concat $inv {{enb vdda} en}] [concat $inv {{enp vdda} enb}] \
    [concat $slow {{d1 vdda} enb}] [concat $slow {{d2 vdda} d1}] [concat $slow {{dl1 vdda} d2}] \
    [concat $inv {{dl1b vdda} dl1}] [concat $inv {{e2 vdda} dl1b}] [concat $inv {{e3 vdda} e2}] \
    [concat $inv {{dl2 vdda} e3}] [concat $inv {{dl2b vdda} dl2}] \
    [concat $inv {{aob vdda} dl1}] [concat $inv {{ao vdda} aob}] \
    tap]

# FLOORPLAN
set x0 0.4
set gap 0.5                ;# field between diffusions in a row
set tapwidth 0.6
set pitch 0.46             ;# track pitch in the channels

# Row widths, heights and the nets each row needs in the channel below (stripes) and above (gates)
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

# Nets on more than one track, and every port or probed net, get a metal 3 spine over the
# right end of the rows, clear of C1
set count [dict create]
foreach key [array names track] {
    foreach net [dict keys $track($key)] {dict incr count $net}
}
set probed {out en ref vdda vssa a b amp go ao aob gd rep}
set spines $probed
dict for {net n} $count {
    if {$n > 1 && $net ni $spines} {lappend spines $net}
}
set xright [expr {$right + 0.5}]
set i 0
foreach net $spines {
    set spine($net) [expr {$right - 0.8 * ([llength $spines] - $i)}]
    incr i
}

# DEVICES AND THEIR DROPS
# Every via a track collects widens the span that the track is drawn over.
proc reach {key net x} {
    global span_lo span_hi
    set id "$key $net"
    if {![info exists span_lo($id)]} {
        set span_lo($id) $x
        set span_hi($id) $x
    }
    set span_lo($id) [expr {min($span_lo($id), $x)}]
    set span_hi($id) [expr {max($span_hi($id), $x)}]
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
    # Tap strip under the row on local interconnect only, so that the drops cross it;
    # it joins the tap columns, which carry it to the tracks.
    set kind [expr {$pwell($k) ? "nsd" : "psd"}]
    rect $kind $x0 $strip($k) [expr {$x - $gap}] [expr {$strip($k) + 0.5}]
    rect li $x0 $strip($k) [expr {$x - $gap}] [expr {$strip($k) + 0.5}]
    rect [expr {$pwell($k) ? "nsc" : "psc"}] [expr {$x0 + 0.12}] [expr {$strip($k) + 0.12}] [expr {$x - $gap - 0.12}] [expr {$strip($k) + 0.38}]
    if {$pwell($k)} {
        rect nwell [expr {$x0 - 0.4}] [expr {$strip($k) - 0.4}] [expr {$x - $gap + 0.4}] [expr {$yb + $rowheight($k) + 0.9}]
    }
}

# TRACKS
foreach id [array names span_lo] {
    lassign $id key net
    set y [dict get $track($key) $net]
    set x1 [expr {$span_lo($id) - 0.16}]
    set x2 [expr {$span_hi($id) + 0.16}]
    if {[info exists spine($net)]} {
        set x1 [expr {min($x1, $spine($net) - 0.185)}]
        set x2 [expr {max($x2, $spine($net) + 0.185)}]
        via2 $spine($net) $y
    }
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}

# SPINES
foreach net $spines {
    rect m3 [expr {$spine($net) - 0.2}] 0 [expr {$spine($net) + 0.2}] $ytop
}

# COMPENSATION CAPACITOR
# C1 sits over the left end of the MOS capacitor rows, where only metal 1 and 2 run.
# Its bottom plate takes vssa from the lowest track, its top plate leaves in metal 4.
set xcap $x0
set ycap [expr {[dict get $track(0,sd) vssa] + 1.0}]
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
via3 $spine(amp) $yamp

# PORTS
# out on the top edge towards the plate, the rest on the bottom edge towards the trim mirror
set i 0
foreach net {out en ref vdda vssa} {
    set y [expr {$net eq "out" ? $ytop - 0.5 : 0}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
    port make [incr i]
}
foreach net {a b amp go ao aob gd rep} {
    set y [expr {$ytop / 2.0}]
    box values [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum $y] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$y + 0.5}]]
    label $net center m3
}

puts "rccm_n: [format %.2f $xright] x [format %.2f $ytop] um, [llength $spines] spines"
gds write rccm_n.gds
quit -noprompt
