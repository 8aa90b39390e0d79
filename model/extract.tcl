# The transistor tester's in-place core bench, sourced once so that its open testers keep their names
if {[info procs ::tester_spice::core_sources] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] trim tester_spice.tcl]
}

namespace eval extract {
    variable clock_ns 7.8125
    variable lsb_v [expr {0.8 / 256.0}]
    variable threshold_v 0.85
    variable count 0

    # The strobe reaches the comparator about 0.4 ns after its clock edge, as in the
    # transistor tester's threshold search.
    variable edge_delay_ns 0.41

    # Pulse trains of the charge and memory run, each {sampled volts, {mirror periods
    # ...}, input volts after the sample}. The second 64-period pulse of the trains that
    # alternate covers the levels of the probe after seven pulses, and the input moves
    # one clock after track falls, so that both see the same voltage across the open
    # sample switch.
    variable trains {
        {0.46 {source 64 source 32 source 16 source 8 source 4 source 2 source 1 source 64} 0.46}
        {0.854 {source 1 source 64 sink 32 source 16 sink 8 source 4 sink 2 source 1} 0.46}
        {1.24 {sink 64 sink 32 sink 16 sink 8 sink 4 sink 2 sink 1 sink 64} 1.24}
        {0.846 {sink 1 sink 64 source 32 sink 16 source 8 sink 4 source 2 sink 1} 1.24}
    }
}

# RUNS

proc extract::deck {dir title header netlist root body control {core 0}} {
    variable count
    set path [file join $dir [format extract_%02d_%s.sp [incr count] $title]]
    set out [open $path w]
    puts $out "* snap-pulse parameter extraction, $title"
    puts $out ".include $header"
    puts $out ".include $netlist"
    if {$core} {
        puts $out ".include [file join $root spice snap_pulse_core.spice]"
    }
    puts $out $body
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out $control
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $path
}

# Runs a deck in its folder and returns the lines of its output; any failure
# names the deck. ngspice's notes go to their own file, because they can land in
# the middle of an echoed line.
proc extract::simulate {deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].notes
    if {[catch {tester_spice::ngspice $deck $log $notes} message]} {
        error "extract: $message"
    }
    set in [open $log]
    set lines [split [read $in] \n]
    close $in
    return $lines
}

# Every line that starts with tag, as lists of numbers, count numbers each
proc extract::rows {lines tag count deck} {
    set rows {}
    foreach line $lines {
        if {![string match "$tag *" $line]} {
            continue
        }
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $values] != $count} {
            error "extract: $deck printed '$line', not $count values"
        }
        foreach value $values {
            if {![is_number $value]} {
                error "extract: $deck printed '$line', not $count numbers"
            }
        }
        lappend rows $values
    }
    return $rows
}

proc extract::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc extract::row {lines tag count deck} {
    set rows [rows $lines $tag $count $deck]
    if {[llength $rows] != 1} {
        error "extract: $deck printed [llength $rows] lines '$tag', not one"
    }
    return [lindex $rows 0]
}

proc extract::bits {code width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

# MIRROR CURRENTS
# Both outputs and the dump node are held at the threshold level with the enables on, at every gain
# code with ratio code 8 and at every ratio code with gain code 16. The trim mirror
# scales both references with the gain code and splits them with the ratio code, so
# the model takes a current as the product of the two sweeps (48 operating points
# instead of 512). Four corner codes are also run, to check that product.
proc extract::mirror_currents {dir header netlist root} {
    variable threshold_v
    set body [format {
vdda vdda 0 {vdd}
iiref vdda iref 1.6u
riref vdda iref 100Meg
ciref vdda iref 1p
vgain4 g4 0 0
vgain3 g3 0 0
vgain2 g2 0 0
vgain1 g1 0 0
vgain0 g0 0 0
vratio3 r3 0 0
vratio2 r2 0 0
vratio1 r1 0 0
vratio0 r0 0 0
venable en_source 0 {vdd}
renable en_source en 1k
xtrim iref src_ref snk_ref g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror
xsource out_source dump en src_ref vdda 0 rccm_p
xsink out_sink dump en snk_ref vdda 0 rccm_n
vsource out_source 0 %s
vsink out_sink 0 %s
vdump dump 0 %s
} $threshold_v $threshold_v $threshold_v]

    set points {}
    for {set gain 0} {$gain < 32} {incr gain} {
        lappend points [list $gain 8]
    }
    for {set ratio 0} {$ratio < 16} {incr ratio} {
        lappend points [list 16 $ratio]
    }
    lappend points {0 0} {0 15} {31 0} {31 15}

    set control {}
    foreach point $points {
        lassign $point gain ratio
        foreach name {gain4 gain3 gain2 gain1 gain0} bit [bits $gain 5] {
            lappend control "alter v$name dc = [expr {$bit ? {$&vsupply} : 0}]"
        }
        foreach name {ratio3 ratio2 ratio1 ratio0} bit [bits $ratio 4] {
            lappend control "alter v$name dc = [expr {$bit ? {$&vsupply} : 0}]"
        }
        lappend control "op" "let source_now = vsource#branch" "let sink_now = vsink#branch" \
            "echo @@current $gain $ratio \$&source_now \$&sink_now"
    }
    set control [linsert $control 0 "let vsupply = vdd"]
    set deck [deck $dir currents $header $netlist $root "$body\n.csparam vdd={vdd}" [join $control \n]]
    set lines [simulate $deck]

    set table [dict create]
    foreach row [rows $lines @@current 4 $deck] {
        lassign $row gain ratio source sink
        dict set table [list $gain $ratio] [list $source [expr {-$sink}]]
    }
    foreach point $points {
        if {![dict exists $table $point]} {
            error "extract: $deck gave no currents at codes $point"
        }
        foreach value [dict get $table $point] {
            if {$value <= 0} {
                error "extract: $deck gave a current of $value A at codes $point"
            }
        }
    }

    set source_current {}
    set sink_current {}
    for {set gain 0} {$gain < 32} {incr gain} {
        lassign [dict get $table [list $gain 8]] source sink
        lappend source_current $source
        lappend sink_current $sink
    }
    lassign [dict get $table {16 8}] source_centre sink_centre
    set source_ratio {}
    set sink_ratio {}
    for {set ratio 0} {$ratio < 16} {incr ratio} {
        lassign [dict get $table [list 16 $ratio]] source sink
        lappend source_ratio [expr {$source / $source_centre}]
        lappend sink_ratio [expr {$sink / $sink_centre}]
    }

    # Product check at the corner codes, in %
    set product_error 0.0
    foreach point {{0 0} {0 15} {31 0} {31 15}} {
        lassign $point gain ratio
        lassign [dict get $table $point] source sink
        set source_product [expr {[lindex $source_current $gain] * [lindex $source_ratio $ratio]}]
        set sink_product [expr {[lindex $sink_current $gain] * [lindex $sink_ratio $ratio]}]
        set product_error [expr {max($product_error, abs($source / $source_product - 1) * 100,
            abs($sink / $sink_product - 1) * 100)}]
    }

    return [dict create source_current $source_current sink_current $sink_current \
        source_ratio $source_ratio sink_ratio $sink_ratio product_error_pct $product_error]
}

# CHARGE PER PULSE AND MEMORY
# The core with free plates at the centre codes, its enables, strobe and track from
# bench sources through kit buffers at the sequencer's edge times. Four pulse trains,
# each after 64 clocks of tracking: seven source pulses of 64 down to 1 period and a
# 64-period probe, the same for the sink, and two trains that start with one short
# and one 64-period pulse of a mirror and then alternate. Each pulse's charge comes
# from the plate's move from its turn-on edge to the next one, which takes in its
# strobe as in a conversion.

# Clock edges of the trains as the sequencer times them. Track falls on the start
# edge, the strobe rises two edges later and falls on the next, the decision is read
# two edges after the strobe and the pulse starts one edge after the read. A pulse
# of N periods ends N edges after it starts, and the next strobe rises one edge
# later. Each train's last pulse is followed by a strobe too, and tracking starts
# again four edges after that pulse. Returns a dict: the level changes of each
# bench source as {edge level}, the pulses, the edges at which the plate is read
# and the last edge.
proc extract::schedule {trains {first_start 4} {track_clocks 64}} {
    set events [dict create track {{0 1}} strobe {{0 0}} source {{0 0}} sink {{0 0}} vin {}]
    set pulses {}
    set reads {}
    set start $first_start
    set number 0
    foreach train $trains {
        lassign $train volts steps held
        incr number
        if {[llength $steps] == 0 || [llength $steps] % 2} {
            error "extract: train $number has no whole list of pulses"
        }
        dict lappend events vin [list [expr {$start - $track_clocks}] $volts]
        dict lappend events track [list $start 0]
        if {$held ne ""} {
            dict lappend events vin [list [expr {$start + 1}] $held]
        }
        dict lappend events strobe [list [expr {$start + 2}] 1] [list [expr {$start + 3}] 0]
        set on [expr {$start + 5}]
        set previous first
        set last ""
        foreach {direction periods} $steps {
            if {$direction ni {source sink} || ![string is entier -strict $periods] || $periods < 1} {
                error "extract: train $number has a pulse '$direction $periods'"
            }
            set off [expr {$on + $periods}]
            dict lappend events $direction [list $on 1] [list $off 0]
            dict lappend events strobe [list [expr {$off + 1}] 1] [list [expr {$off + 2}] 0]
            if {$last ne ""} {
                set previous [expr {$last eq $direction ? "same" : "opposite"}]
            }
            lappend pulses [dict create train $number direction $direction periods $periods \
                on $on off $off after $previous read [llength $reads]]
            lappend reads $on
            set last $direction
            set on [expr {$off + 4}]
        }
        lappend reads $on
        dict lappend events track [list $on 1]
        set start [expr {$on + $track_clocks}]
    }
    return [dict create events $events pulses $pulses reads $reads last [lindex $reads end]]
}

# A PWL source from level changes at clock edges, each starting delay ns after its
# edge with a 100 ps edge, scaled by high (a parameter expression)
proc extract::pwl {changes delay high} {
    variable clock_ns
    set points {}
    set level [lindex $changes 0 1]
    lappend points 0 [expr {$level ? $high : 0}]
    foreach change [lrange $changes 1 end] {
        lassign $change edge next
        if {$next == $level} {
            continue
        }
        set begin [expr {$edge * $clock_ns + $delay}]
        lappend points [format %.4fn $begin] [expr {$level ? $high : 0}]
        lappend points [format %.4fn [expr {$begin + 0.1}]] [expr {$next ? $high : 0}]
        set level $next
    }
    return "PWL([join $points { }])"
}

# The input as PWL: each level from its edge on, moved within 1 ns
proc extract::vin_pwl {changes} {
    variable clock_ns
    set points {}
    foreach change $changes {
        lassign $change edge volts
        set begin [expr {max($edge * $clock_ns, 0.0)}]
        if {[llength $points]} {
            lappend points [format %.4fn $begin] [lindex $points end]
            set begin [expr {$begin + 1}]
        }
        lappend points [format %.4fn $begin] $volts
    }
    return "PWL([join $points { }])"
}

proc extract::train_body {schedule} {
    variable edge_delay_ns
    set events [dict get $schedule events]
    set body {
.option reltol=1e-4
.param gain_code=16 ratio_code=8
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
rvin vin_source vin 1k
vvth vth_source 0 0.85
rvth vth_source vth 1k
iiref vdda iref 1.6u
riref vdda iref 100Meg
ciref vdda iref 1p
vgain4 gain_code4 0 {vddd*(floor(gain_code/16)%2)}
vgain3 gain_code3 0 {vddd*(floor(gain_code/8)%2)}
vgain2 gain_code2 0 {vddd*(floor(gain_code/4)%2)}
vgain1 gain_code1 0 {vddd*(floor(gain_code/2)%2)}
vgain0 gain_code0 0 {vddd*(gain_code%2)}
vratio3 ratio_code3 0 {vddd*(floor(ratio_code/8)%2)}
vratio2 ratio_code2 0 {vddd*(floor(ratio_code/4)%2)}
vratio1 ratio_code1 0 {vddd*(floor(ratio_code/2)%2)}
vratio0 ratio_code0 0 {vddd*(ratio_code%2)}
xbuf_track track_seq vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbuf_src_en src_en_seq vssd vssd vddd vddd src_en sky130_fd_sc_hd__buf_2
xbuf_snk_en snk_en_seq vssd vssd vddd vddd snk_en sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_seq vssd vssd vddd vddd strobe sky130_fd_sc_hd__buf_2
xcore vin vth iref track src_en snk_en strobe cmp
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0
+ ratio_code3 ratio_code2 ratio_code1 ratio_code0
+ vdda vssa vssd snap_pulse_core
}
    # The sequencer's outputs leave Icarus 0.3 ns after the clock edge.
    set delay [expr {$edge_delay_ns - 0.11}]
    append body "vvin vin_source 0 [vin_pwl [dict get $events vin]]\n"
    foreach {name net} {track track_seq strobe strobe_seq source src_en_seq sink snk_en_seq} {
        append body "v$name $net 0 [pwl [dict get $events $name] $delay {{vddd}}]\n"
    }
    return $body
}

proc extract::pulses {dir header netlist root} {
    variable clock_ns
    variable trains
    set schedule [schedule $trains]
    set control "save v(xcore.vc) v(xcore.dump)\n"
    append control "tran 1n [expr {([dict get $schedule last] + 1) * $clock_ns}]n\n"
    append control "let gap = v(xcore.dump) - v(xcore.vc)\n"
    set index 0
    foreach edge [dict get $schedule reads] {
        set at [format %.4fn [expr {$edge * $clock_ns}]]
        append control "meas tran plate_$index find v(xcore.vc) at=$at\n"
        append control "meas tran gap_$index find gap at=$at\n"
        append control "echo @@read $index \$&plate_$index \$&gap_$index\n"
        incr index
    }

    set deck [deck $dir trains $header $netlist $root [train_body $schedule] $control 1]
    set lines [simulate $deck]

    set plate {}
    set gaps {}
    foreach row [rows $lines @@read 3 $deck] {
        lassign $row index volts gap
        lappend plate $volts
        lappend gaps $gap
    }
    if {[llength $plate] != [llength [dict get $schedule reads]]} {
        error "extract: $deck read the plate [llength $plate] times, not [llength [dict get $schedule reads]]"
    }
    set levels {}
    for {set step 0} {$step <= 20} {incr step} {
        lappend levels [format %.2f [expr {0.3 + 0.06 * $step}]]
    }
    set curve [capacitance $dir $header $netlist $root $levels]
    return [train_figures $schedule $plate $gaps $curve]
}

# Charges, fits, memory and dump-to-plate differences from the plate readings.
# The plate is read at every turn-on edge and four edges after each train's last
# pulse, so a pulse moves it from its own reading to the next one. A charge is the
# integral of the plate's capacitance curve over that move. Charges are positive in
# the pulse's own direction.
#
# The curve comes from small-signal runs and is good to about 0.1 % over the span,
# which is 0.9 fC on a 64-period pulse. So the line Q = a N + q of each class (first
# after tracking, after the same mirror, after the other) is fitted to the pulses of
# up to 16 periods, which move the plate 50 mV at most, and the memory compares the
# probe after seven pulses with the 64-period pulse after one, over the same levels.
# With m the change per pulse and r the ratio of their charges less q, r = (1 + 7 m)
# / (1 + m).
proc extract::train_figures {schedule plate gaps curve} {
    variable clock_ns
    set pulses [dict get $schedule pulses]
    set count [llength [dict get $schedule reads]]
    if {[llength $plate] != $count || [llength $gaps] != $count} {
        error "extract: [llength $plate] plate readings for $count read edges"
    }
    foreach value [concat $plate $gaps {*}$curve] {
        if {![is_number $value]} {
            error "extract: plate reading '$value' is not a number"
        }
    }

    set charges {}
    set small {source {} sink {}}
    set worst_gap 0.0
    foreach pulse $pulses {
        set read [dict get $pulse read]
        set direction [dict get $pulse direction]
        set sign [expr {$direction eq "source" ? 1.0 : -1.0}]
        set charge [expr {$sign * [plate_charge $curve [lindex $plate $read] \
            [lindex $plate [expr {$read + 1}]]]}]
        lappend charges $charge
        set periods [dict get $pulse periods]
        if {$periods <= 16} {
            dict lappend small $direction [list $periods $charge [dict get $pulse after]]
        }
        set gap [lindex $gaps $read]
        if {abs($gap) > abs($worst_gap)} {
            set worst_gap $gap
        }
    }

    set result [dict create plate_capacitance [expr {[plate_charge $curve 0.84 0.86] / 0.02}] \
        dump_error $worst_gap]
    foreach direction {source sink} {
        set fit [class_fit [dict get $small $direction] {first same opposite}]
        dict set result ${direction}_pulse_current [expr {[dict get $fit slope] / ($clock_ns * 1e-9)}]
        foreach class {first same opposite} {
            dict set result ${direction}_charge_$class [dict get $fit $class]
        }
        dict set result ${direction}_residual [dict get $fit residual]

        lassign [memory_pulses $pulses $direction] probe reference
        set same [dict get $fit same]
        set ratio [expr {([lindex $charges $probe] - $same) / ([lindex $charges $reference] - $same)}]
        if {$ratio <= 0 || $ratio >= 7} {
            error "extract: the $direction probe's charge is [format %.4g $ratio] times its reference's"
        }
        set memory [expr {($ratio - 1) / (7 - $ratio)}]
        dict set result ${direction}_memory $memory
        dict set result ${direction}_memory_total [expr {7 * $memory}]
    }
    return $result
}

# The 64-period probe that follows seven pulses of one mirror, and the 64-period
# pulse that follows a single pulse of that mirror at the start of another train.
# Returns their indexes.
proc extract::memory_pulses {pulses direction} {
    set trains [dict create]
    set index 0
    foreach pulse $pulses {
        dict lappend trains [dict get $pulse train] [list $index $pulse]
        incr index
    }
    set probe ""
    set reference ""
    dict for {train entries} $trains {
        set directions {}
        foreach entry $entries {
            lappend directions [dict get [lindex $entry 1] direction]
        }
        if {[llength $entries] == 8 && [lsort -unique $directions] eq $direction} {
            set probe [lindex $entries end 0]
        } elseif {[lrange $directions 0 1] eq [list $direction $direction]} {
            set reference [lindex $entries 1 0]
        }
    }
    if {$probe eq "" || $reference eq ""} {
        error "extract: the trains hold no $direction probe after seven pulses or no $direction pulse after one"
    }
    foreach index [list $probe $reference] {
        if {[dict get [lindex $pulses $index] periods] != 64} {
            error "extract: $direction pulse $index of the memory run is not 64 periods"
        }
    }
    return [list $probe $reference]
}

# Least squares of Q = a N + q with one q for each class of the previous pulse
# and one slope a, charge per period. Samples are {N Q class}. Returns the slope,
# the q of each class and the residual, the largest distance of a sample from its
# line.
proc extract::class_fit {samples classes} {
    set groups [dict create]
    foreach class $classes {
        dict set groups $class {}
    }
    foreach sample $samples {
        lassign $sample periods charge class
        if {![dict exists $groups $class]} {
            error "extract: pulse class '$class' is none of [join $classes {, }]"
        }
        dict lappend groups $class [list $periods $charge]
    }

    # Slope from the spread of widths inside each class
    set numerator 0.0
    set denominator 0.0
    dict for {class points} $groups {
        if {[llength $points] == 0} {
            error "extract: no pulse of class $class"
        }
        set mean_n 0.0
        set mean_q 0.0
        foreach point $points {
            lassign $point periods charge
            set mean_n [expr {$mean_n + $periods / double([llength $points])}]
            set mean_q [expr {$mean_q + $charge / double([llength $points])}]
        }
        dict set means $class [list $mean_n $mean_q]
        foreach point $points {
            lassign $point periods charge
            set numerator [expr {$numerator + ($periods - $mean_n) * ($charge - $mean_q)}]
            set denominator [expr {$denominator + ($periods - $mean_n) ** 2}]
        }
    }
    if {$denominator == 0} {
        error "extract: every class has a single width, so the charge per period is open"
    }
    set slope [expr {$numerator / $denominator}]
    set result [dict create slope $slope]
    set residual 0.0
    dict for {class points} $groups {
        lassign [dict get $means $class] mean_n mean_q
        set intercept [expr {$mean_q - $slope * $mean_n}]
        dict set result $class $intercept
        foreach point $points {
            lassign $point periods charge
            set residual [expr {max($residual, abs($charge - $slope * $periods - $intercept))}]
        }
    }
    dict set result residual $residual
    return $result
}

# CORE BENCH
# The core at the centre codes with its digital inputs from bench sources through
# kit buffers, as the converter sees them. Track falls on edge 4 and the strobe
# rises on edge 6, both 0.41 ns late; the enables stay low. The plates start
# settled from the operating point, so a short track is enough.
proc extract::core_bench {} {
    variable clock_ns
    variable edge_delay_ns
    set body "\n.param difference=0 qstart=0\n.param gain_code=16 ratio_code=8"
    append body [tester_spice::core_sources [expr {4 * $clock_ns + $edge_delay_ns}] \
        [expr {6 * $clock_ns + $edge_delay_ns}]]
    append body {.ic v(xcore.xcompare.q)={qstart} v(xcore.xcompare.q_n)={vdd - qstart}
.option reltol=1e-4
}
    return $body
}

# PLATE CAPACITANCE
# A 1 A AC current into the DAC plate of the held core at each level, with the
# switch open, both mirrors dumping and the strobe low. The plate is held at the
# level through 100 Mohm for the operating point, because the switches' leakage
# moved it away from the level through 10 Gohm.
proc extract::capacitance {dir header netlist root {levels 0.85}} {
    set body [core_bench]
    append body {
vtrack_hold track_level 0 0
rplate_hold xcore.vc plate_level 100Meg
vplate_level plate_level 0 0.85
iprobe 0 xcore.vc dc 0 ac 1
}
    # Track is held low by replacing its buffer input.
    set body [string map {"xbuf_track track_seq" "xbuf_track track_level"} $body]
    set control {}
    foreach level $levels {
        append control "alter vplate_level dc = $level\n"
        append control "ac lin 1 1meg 1meg\n"
        append control "let capacitance = -1 / (2 * pi * 1e6 * imag(v(xcore.vc)))\n"
        append control "echo @@capacitance $level \$&capacitance\n"
    }
    set deck [deck $dir capacitance $header $netlist $root $body $control 1]
    set curve [rows [simulate $deck] @@capacitance 2 $deck]
    if {[llength $curve] != [llength $levels]} {
        error "extract: $deck gave [llength $curve] capacitances for [llength $levels] levels"
    }
    foreach point $curve {
        lassign $point level capacitance
        if {$capacitance < 1e-12 || $capacitance > 10e-12} {
            error "extract: $deck gave a plate capacitance of $capacitance F at $level V"
        }
    }
    if {[llength $levels] == 1} {
        return [lindex $curve 0 1]
    }
    return $curve
}

# Charge that moves the plate from one level to another, the capacitance curve
# {{volts farads} ...} taken as piecewise linear between its levels
proc extract::plate_charge {curve from to} {
    set first [lindex $curve 0 0]
    set last [lindex $curve end 0]
    foreach level [list $from $to] {
        if {$level < $first || $level > $last} {
            error "extract: plate level $level V lies outside the capacitance curve ($first to $last V)"
        }
    }
    set sign 1.0
    if {$to < $from} {
        lassign [list $to $from] from to
        set sign -1.0
    }
    set charge 0.0
    foreach left [lrange $curve 0 end-1] right [lrange $curve 1 end] {
        lassign $left v1 c1
        lassign $right v2 c2
        set low [expr {max($v1, $from)}]
        set high [expr {min($v2, $to)}]
        if {$high <= $low} {
            continue
        }
        set slope [expr {($c2 - $c1) / ($v2 - $v1)}]
        set c_low [expr {$c1 + $slope * ($low - $v1)}]
        set c_high [expr {$c1 + $slope * ($high - $v1)}]
        set charge [expr {$charge + 0.5 * ($c_low + $c_high) * ($high - $low)}]
    }
    return [expr {$sign * $charge}]
}

# COMPARATOR AND PEDESTALS
# In place in the core. A bisection of the input difference over +-8 mV in 10 fresh
# transients finds the decision threshold as a held plate difference, read just
# before the strobe edge. The first trial, at no difference, gives each plate's
# step from its source on the fall of track. The resolve time is then taken from
# the strobe's clock edge to the output's mid level at 1 mV and 0.1 mV above the
# threshold, with the output latch starting at the other decision; the two give
# t(v) = resolve + tau ln(1 mV / v).
proc extract::comparator {dir header netlist root} {
    variable clock_ns
    variable edge_delay_ns
    set edge [expr {6 * $clock_ns}]
    set read [expr {8 * $clock_ns + $edge_delay_ns}]
    set control [string map [list @EDGE@ $edge @READ@ $read @STOP@ [expr {$read + 1}]] {
save v(xcore.vc) v(xcore.vr) v(cmp)
let half = vddd / 2
set low_input = -8e-3
set high_input = 8e-3
set low_held = 1
set high_held = -1
set first = 1
repeat 10
  let trial = ($low_input + $high_input) / 2
  set trial_input = $&trial
  alterparam difference = $trial_input
  alterparam qstart = 0
  reset
  tran 20p @STOP@n 0 50p
  let held = v(xcore.vc) - v(xcore.vr)
  meas tran plates find held at=@EDGE@n
  meas tran decided find v(cmp) at=@READ@n
  if $first eq 1
    meas tran dac_plate find v(xcore.vc) at=@EDGE@n
    meas tran ref_plate find v(xcore.vr) at=@EDGE@n
    echo @@pedestal $&dac_plate $&ref_plate
    set first = 0
  end
  if decided gt half
    set high_input = $trial_input
    set high_held = $&plates
  else
    set low_input = $trial_input
    set low_held = $&plates
  end
end
echo @@threshold $low_held $high_held $low_input $high_input
let centre = ($low_input + $high_input) / 2
set centre = $&centre
foreach overdrive 1e-3 1e-4
  let trial = $centre + $overdrive
  set trial_input = $&trial
  alterparam difference = $trial_input
  alterparam qstart = 0
  reset
  tran 20p @STOP@n 0 20p
  meas tran resolved when v(cmp)=$&half rise=1
  let resolve = resolved - @EDGE@n
  echo @@resolve $overdrive $&resolve
end
}]
    set body "[core_bench]\n.csparam vddd={vddd}"
    set deck [deck $dir comparator $header $netlist $root $body $control 1]
    set lines [simulate $deck]

    lassign [row $lines @@pedestal 2 $deck] dac_plate ref_plate
    lassign [row $lines @@threshold 4 $deck] low_held high_held low_input high_input
    if {$high_held < $low_held || $low_input <= -7.9e-3 || $high_input >= 7.9e-3} {
        error "extract: the decision did not flip within +-8 mV in $deck"
    }
    set times [dict create]
    foreach row [rows $lines @@resolve 2 $deck] {
        lassign $row overdrive time
        dict set times [format %g $overdrive] $time
    }
    if {![dict exists $times 0.001] || ![dict exists $times 0.0001]} {
        error "extract: $deck timed no decision at 1 mV or 0.1 mV"
    }
    set resolve [dict get $times 0.001]
    set slow [dict get $times 0.0001]
    if {$resolve <= 0 || $slow < $resolve} {
        error "extract: $deck gave resolve times $resolve s at 1 mV and $slow s at 0.1 mV"
    }
    return [dict create comparator_offset [expr {($low_held + $high_held) / 2}] \
        comparator_resolve $resolve comparator_overdrive 1e-3 \
        comparator_tau [expr {($slow - $resolve) / log(10)}] \
        dac_pedestal [expr {$dac_plate - 0.85}] ref_pedestal [expr {$ref_plate - 0.85}]]
}

# SAMPLED NOISE
# An estimate: the output noise of the plate difference while both switches track
# through their 1 kohm sources, integrated from 1 kHz to 100 GHz by .noise. It leaves
# out the charge that the switches' turn-off adds and the comparator's own noise.
proc extract::noise {dir header netlist root} {
    set body {
vdda vdda 0 {vdd}
vtrack track 0 {vdd}
vvin vin_source 0 dc 0.85 ac 1
rvin vin_source vin 1k
vvth vth_source 0 0.85
rvth vth_source vth 1k
xsample_in vin vc track vdda 0 sample_switch
xsample_th vth vr track vdda 0 sample_switch
xdac0 vc 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac1 vc 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac2 vc 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xdac3 vc 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref0 vr 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref1 vr 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref2 vr 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xref3 vr 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwire_vc vc 0 40f
cwire_vr vr 0 40f
}
    set control {
noise v(vc, vr) vvin dec 20 1k 100G
setplot noise2
echo @@noise $&onoise_total
}
    set deck [deck $dir noise $header $netlist $root $body $control]
    lassign [row [simulate $deck] @@noise 1 $deck] sigma
    if {$sigma <= 0} {
        error "extract: $deck gave a noise of $sigma V"
    }
    return $sigma
}

# WHOLE EXTRACTION
# Writes the parameter file and returns its path.
proc extract::run {dir header netlist root path} {
    file mkdir $dir
    set started [clock milliseconds]
    set values [mirror_currents $dir $header $netlist $root]
    set values [dict merge $values [pulses $dir $header $netlist $root]]

    # The operating points give each code's share, and the train gives the
    # current that a pulse delivers at the centre codes.
    foreach name {source sink} {
        set scale [expr {[dict get $values ${name}_pulse_current]
            / [lindex [dict get $values ${name}_current] 16]}]
        set table {}
        foreach value [dict get $values ${name}_current] {
            lappend table [expr {$value * $scale}]
        }
        dict set values ${name}_current $table
        dict set values ${name}_pulse_pct [expr {($scale - 1) * 100}]
    }
    set values [dict merge $values [comparator $dir $header $netlist $root]]
    dict set values noise_sigma [noise $dir $header $netlist $root]
    dict set values seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write $path $values $header
    return $values
}

proc extract::write {path values header} {
    set out [open $path w]
    puts $out "# Extracted from block runs with the header $header"
    puts $out "# noise_sigma is an estimate from .noise of the tracking plates."
    puts $out [format "# Product of the two current sweeps against the corner codes: %.3f %%" \
        [dict get $values product_error_pct]]
    puts $out [format "# Pulse current against the operating point: source %+.3f %%, sink %+.3f %%" \
        [dict get $values source_pulse_pct] [dict get $values sink_pulse_pct]]
    puts $out [format "# Largest residual of the charge fit: source %.3f fC, sink %.3f fC" \
        [expr {[dict get $values source_residual] * 1e15}] [expr {[dict get $values sink_residual] * 1e15}]]
    puts $out [format "# Dump node against the plate, worst at a turn-on: %+.3f mV" \
        [expr {[dict get $values dump_error] * 1e3}]]
    puts $out [format "# Extraction time: %.0f s" [dict get $values seconds]]
    puts $out "reference_current 1.6e-6"
    foreach name {plate_capacitance source_current sink_current source_ratio sink_ratio
            source_charge_first source_charge_same source_charge_opposite
            sink_charge_first sink_charge_same sink_charge_opposite source_memory sink_memory comparator_offset
            comparator_resolve comparator_overdrive comparator_tau dac_pedestal ref_pedestal
            noise_sigma} {
        set numbers {}
        foreach value [dict get $values $name] {
            lappend numbers [format %.6e $value]
        }
        puts $out "$name [join $numbers { }]"
    }
    puts $out "noise_seed 1"
    close $out
}
