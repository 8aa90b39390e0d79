# Sourced by each block's script after it has loaded its top cell. The script
# sets device_options, the generator options that every device of the block
# takes before its own.

# SHAPES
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

# via2 on a vertical metal 2 line, no wider than the line
proc via2v {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# The cut is painted at full size: Magic writes no cut for a smaller via3.
proc via3 {x y {pad 0.165}} {
    rect m3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Tap strip on local interconnect, and on metal 1 unless told: p, mvp (beside thick-oxide devices) or n
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    rect [dict get {p psd mvp mvpsd n nsd} $kind] $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set inner [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]]
    rect [dict get {p psc mvp mvpsc n nsc} $kind] {*}$inner
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$inner
    }
}

# DEVICES
# One generated cell per device size, placed by the centre of its diffusion
proc generate {type args} {
    set key [list $type {*}$args]
    if {[info exists ::generated($key)]} {
        return $::generated($key)
    }
    set top [cellname list self]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type probe guard 0 {*}$::device_options {*}$args
    select top cell
    edit
    select cell probe
    set def [instance list celldef]
    delete
    load $def
    box values -200um -200um 200um 200um
    select area nfet,nfetlvt,mvnfet,nnfet,mvnnfet,pfet,pfetlvt,pfethvt,mvpfet
    lassign [select bbox] x1 y1 x2 y2
    set ::origin($def) [list [magic::i2u [expr {($x1 + $x2) / 2.0}]] [magic::i2u [expr {($y1 + $y2) / 2.0}]]]
    select clear
    load $top
    set ::generated($key) $def
    return $def
}

proc place {def x y} {
    lassign $::origin($def) cx cy
    box values 0 0 0 0
    getcell $def child 0 0 parent [format %.3fum [expr {$x - $cx}]] [format %.3fum [expr {$y - $cy}]]
    select clear
}

# Stripe j and finger i of a device of nf fingers of length l centred on x
proc span {nf l} {expr {$nf * ($l + 0.29) + 0.29}}
proc stripe {x nf l j} {expr {$x - ($nf * ($l + 0.29) + 0.29) / 2.0 + 0.145 + $j * ($l + 0.29)}}
proc finger {x nf l i} {expr {[stripe $x $nf $l $i] + 0.145 + $l / 2.0}}

