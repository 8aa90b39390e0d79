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
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2> $notes} message]
    cd $here
    if {$failed} {
        error "extract: ngspice failed on $deck: $message (log $log, notes $notes)"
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
# Both outputs are held at the threshold level with the enables on, at every gain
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
xsource out_source en src_ref vdda 0 rccm_p
xsink out_sink en snk_ref vdda 0 rccm_n
vsource out_source 0 %s
vsink out_sink 0 %s
} $threshold_v $threshold_v]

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
# Both mirrors at the centre codes into plates held at the threshold level through
# 1 ohm, so that the charge sees no regulation error. One full-scale train of 64,
# 32, 16, 8, 4, 2 and 1 periods, 3 clocks apart as in a conversion, then an 8-period
# probe. The probe's mean current from 5 to 60 ns after its edge against the first
# pulse's, over the seven pulses before it, is the memory per pulse. Each pulse's
# charge, up to the next edge and divided by its memory, then gives the pulse current
# and the charge per pulse q from Q(N) = I N T + q.
proc extract::pulses {dir header netlist root} {
    variable clock_ns
    variable threshold_v
    set body [string map [list @LEVEL@ $threshold_v] {
vdda vdda 0 {vdd}
iiref vdda iref 1.6u
riref vdda iref 100Meg
ciref vdda iref 1p
vgain4 g4 0 {vdd}
vgain3 g3 0 0
vgain2 g2 0 0
vgain1 g1 0 0
vgain0 g0 0 0
vratio3 r3 0 {vdd}
vratio2 r2 0 0
vratio1 r1 0 0
vratio0 r0 0 0
xtrim iref src_ref snk_ref g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror
vtrain drive 0 DC 0 PWL(
+ 24.9537n 0 25.0537n {vdd} 524.9537n {vdd} 525.0537n 0
+ 548.3912n 0 548.4912n {vdd} 798.3912n {vdd} 798.4912n 0
+ 821.8287n 0 821.9287n {vdd} 946.8287n {vdd} 946.9287n 0
+ 970.2662n 0 970.3662n {vdd} 1032.7662n {vdd} 1032.8662n 0
+ 1056.2037n 0 1056.3037n {vdd} 1087.4537n {vdd} 1087.5537n 0
+ 1110.8912n 0 1110.9912n {vdd} 1126.5162n {vdd} 1126.6162n 0
+ 1149.9537n 0 1150.0537n {vdd} 1157.7662n {vdd} 1157.8662n 0
+ 1181.2037n 0 1181.3037n {vdd} 1243.7037n {vdd} 1243.8037n 0)
rdrive drive drive_in 1k
xbuffer drive_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xsource out_source en src_ref vdda 0 rccm_p
xsink out_sink en snk_ref vdda 0 rccm_n
vsource out_source plate_source 0
vsink out_sink plate_sink 0
xplate_source plate_source 0 sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 mf=1
xplate_sink plate_sink 0 sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 mf=1
vhold_source hold_source 0 @LEVEL@
vhold_sink hold_sink 0 @LEVEL@
rhold_source hold_source plate_source 1
rhold_sink hold_sink plate_sink 1
}]
    # The train's edges sit 3.7 ps off the clock grid and the step is held to 10 ps,
    # because the solver stalled at the 4-period fall on the grid, and at the
    # 2-period fall of the drawn mirrors with a 50 ps step.
    set edges {25.0037 548.4412 821.8787 970.3162 1056.2537 1110.9412 1150.0037 1181.2537}
    set control {
save vsource#branch vsink#branch
tran 10p 1265n 0 10p
meas tran source_first integ vsource#branch from=30n to=85n
meas tran source_probe integ vsource#branch from=1186.25n to=1241.25n
meas tran sink_first integ vsink#branch from=30n to=85n
meas tran sink_probe integ vsink#branch from=1186.25n to=1241.25n
echo @@train $&source_first $&source_probe $&sink_first $&sink_probe
}
    set ends [concat [lrange $edges 1 end] 1266]
    foreach edge $edges end $ends index {1 2 3 4 5 6 7 8} {
        set from [expr {$edge - 1}]
        set to [expr {$end - 1}]
        append control "meas tran source_$index integ vsource#branch from=${from}n to=${to}n\n"
        append control "meas tran sink_$index integ vsink#branch from=${from}n to=${to}n\n"
        append control "echo @@pulse $index \$&source_$index \$&sink_$index\n"
    }
    set deck [deck $dir pulses $header $netlist $root $body $control]
    set lines [simulate $deck]

    lassign [row $lines @@train 4 $deck] source_first source_probe sink_first sink_probe
    if {$source_first <= 0 || $sink_first >= 0} {
        error "extract: $deck gave no first train pulse"
    }
    set memory [dict create \
        source [expr {($source_probe / $source_first - 1) / 7}] \
        sink [expr {($sink_probe / $sink_first - 1) / 7}]]

    set charges [dict create]
    foreach row [rows $lines @@pulse 3 $deck] {
        lassign $row index source sink
        dict set charges $index [list $source [expr {-$sink}]]
    }

    set result {}
    foreach name {source sink} column {0 1} {
        set train {}
        foreach index {1 2 3 4 5 6 7 8} {
            if {![dict exists $charges $index]} {
                error "extract: $deck gave no charge for pulse $index"
            }
            lappend train [lindex [dict get $charges $index] $column]
        }
        set fit [charge_fit $train [expr {$clock_ns * 1e-9}] [dict get $memory $name]]
        dict set result ${name}_pulse_current [dict get $fit current]
        dict set result ${name}_charge [dict get $fit charge]
        dict set result ${name}_residual [dict get $fit residual]
        dict set result ${name}_memory [dict get $memory $name]
    }
    return $result
}

# Least-squares line Q(N) = I N T + q through the charges of the train's eight
# pulses (64 to 1 periods, then 8), each first taken back to the first pulse's
# current by its memory. Returns a dict: current, charge and residual (the
# largest distance of a pulse from the line).
proc extract::charge_fit {charges period memory} {
    set widths {64 32 16 8 4 2 1 8}
    if {[llength $charges] != 8} {
        error "extract: [llength $charges] train charges, not 8"
    }
    set points {}
    foreach charge $charges width $widths index {0 1 2 3 4 5 6 7} {
        if {![is_number $charge]} {
            error "extract: train charge '$charge' is not a number"
        }
        lappend points [list [expr {$width * $period}] [expr {$charge / (1 + $memory * $index)}]]
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set current [expr {(8 * $sxy - $sx * $sy) / (8 * $sxx - $sx * $sx)}]
    set charge [expr {($sy - $current * $sx) / 8}]
    set residual 0.0
    foreach point $points {
        lassign $point x y
        set residual [expr {max($residual, abs($y - $current * $x - $charge))}]
    }
    return [dict create current $current charge $charge residual $residual]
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
# A 1 A AC current into the DAC plate of the held core, with the switch open, the
# mirrors steered to their dummies and the strobe low. The plate is held at the
# threshold level through 10 Gohm for the operating point.
proc extract::capacitance {dir header netlist root} {
    set body [core_bench]
    append body {
vtrack_hold track_level 0 0
rplate_hold xcore.vc plate_level 10G
vplate_level plate_level 0 0.85
iprobe 0 xcore.vc dc 0 ac 1
}
    # Track is held low by replacing its buffer input.
    set body [string map {"xbuf_track track_seq" "xbuf_track track_level"} $body]
    set control {
ac lin 1 1meg 1meg
let capacitance = -1 / (2 * pi * 1e6 * imag(v(xcore.vc)))
echo @@capacitance $&capacitance
}
    set deck [deck $dir capacitance $header $netlist $root $body $control 1]
    lassign [row [simulate $deck] @@capacitance 1 $deck] capacitance
    if {$capacitance < 1e-12 || $capacitance > 10e-12} {
        error "extract: $deck gave a plate capacitance of $capacitance F"
    }
    return $capacitance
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
    dict set values plate_capacitance [capacitance $dir $header $netlist $root]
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
    puts $out [format "# Extraction time: %.0f s" [dict get $values seconds]]
    puts $out "reference_current 1.6e-6"
    foreach name {plate_capacitance source_current sink_current source_ratio sink_ratio
            source_charge sink_charge source_memory sink_memory comparator_offset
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
