source [file join [file dirname [file normalize [info script]]] decode.tcl]

namespace eval tester_spice {
    variable count 0
    variable clock_ns 7.8125

    # Clock edges, as the bench include times them: reset released after
    # edge 4, the start taken on edge 69, the last strobe on edge 226 and
    # done with the code on edge 228.
    variable start_edge 69
    variable last_strobe_edge 226
    variable done_edge 228

    # The bench include names the sequencer image relative to the run folder,
    # because ngspice lowercases a .model line and an absolute path with
    # capital letters would not open. Every run folder gets its own copy.
    variable image snap_pulse_seq.vvp
}

# Opens a converter. options: dir, header, netlist, root, vddd. The header
# holds the condition (process, temperature, supplies, mismatch sample).
# Returns the tester command prefix.
proc tester_spice::open {options} {
    variable count
    set name t[incr count]
    namespace eval ::tester_spice::$name {}
    upvar #0 ::tester_spice::${name}::state state
    set state [dict merge {gain 16 ratio 8 volts 0.85 runs 0 history {} held {}} $options]
    return [list ::tester_spice::call $name]
}

proc tester_spice::call {name verb args} {
    upvar #0 ::tester_spice::${name}::state state
    switch -- $verb {
        apply { dict set state volts [lindex $args 0] }
        codes {
            dict set state gain [lindex $args 0]
            dict set state ratio [lindex $args 1]
        }
        read { return [convert $name] }
        held { return [dict get $state held] }
        threshold { return [threshold $name] }
        mirrors { return [mirrors $name] }
        history { return [dict get $state history] }
        run {
            lassign $args title params control
            set deck [deck $name $title $params $control]
            return [simulate $deck [dict get $state root]]
        }
        close { namespace delete ::tester_spice::$name }
        default { error "tester: unknown verb $verb" }
    }
    return
}

# A deck that includes the condition and the cells, with its own parameters
# and control block. parts may add the core, and the converter bench with the
# sequencer.
proc tester_spice::deck {name title params control {parts {core bench}}} {
    upvar #0 ::tester_spice::${name}::state state
    dict incr state runs
    set root [dict get $state root]
    set path [file join [dict get $state dir] ${name}_[dict get $state runs]_$title.sp]
    set out [::open $path w]
    puts $out "* snap-pulse $title, run [dict get $state runs] of tester $name"
    puts $out ".include [dict get $state header]"
    puts $out ".include [dict get $state netlist]"
    foreach part $parts {
        puts $out ".include [file join $root spice snap_pulse_$part.spice]"
    }
    puts $out $params
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out $control
    puts $out ".endc"
    puts $out ".end"
    close $out
    return $path
}

# Runs ngspice in batch on a deck in the deck's folder, its output to log and, when
# notes is given, its messages to notes. Outside signoff the folder gets the kit's init
# file, whose HSPICE mode makes nf split W into fingers as in signoff's own runs; without
# it some multi-finger devices take other model bins. A failed run is an error.
proc tester_spice::ngspice {deck log {notes ""}} {
    set dir [file dirname $deck]
    set init [file join $dir .spiceinit]
    if {![file exists $init]} {
        file copy [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice spinit] $init
    }

    set here [pwd]
    cd $dir
    if {$notes eq ""} {
        set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    } else {
        set failed [catch {exec ngspice -b [file tail $deck] > $log 2> $notes} message]
    }
    cd $here
    if {$failed} {
        set files [expr {$notes eq "" ? "log $log" : "log $log, notes $notes"}]
        error "ngspice failed on $deck: $message ($files)"
    }
}

# Runs a deck in its own folder, beside a copy of the sequencer image.
# Returns the lines of its log. Any failure is an error that names the deck.
proc tester_spice::simulate {deck root} {
    variable image
    set dir [file dirname $deck]
    set source [file join $root build rtl snap_pulse_seq.vvp]
    if {![file exists $source]} {
        error "no sequencer image $source (run make rtl) for $deck"
    }
    file copy -force $source [file join $dir $image]

    set log [file rootname $deck].log
    ngspice $deck $log
    set in [::open $log]
    set lines [split [read $in] \n]
    close $in
    check_log $lines $deck
    return $lines
}

# ngspice goes on when the sequencer image does not open, with every
# sequencer output at 0.
proc tester_spice::check_log {lines deck} {
    if {[lsearch -glob $lines "*Unable to open input file*"] >= 0} {
        error "the sequencer image did not open in $deck"
    }
}

# The numbers that follow a tag that the deck echoed, exactly count of them
proc tester_spice::fields {lines tag count deck} {
    set line [lsearch -inline -glob $lines "$tag *"]
    set values [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {$line eq "" || [llength $values] != $count} {
        error "$deck printed no '$tag' with $count values"
    }
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$deck printed '$line', not $count numbers"
        }
    }
    return $values
}

# Every reading is one ngspice run of one conversion from its own operating
# point. One process per trim does not work here. The sequencer runs in Icarus
# through d_cosim, which starts once per process, so a reset or a second
# analysis leaves every code 0. A code change inside a running transient moves
# the mirrors' references, and their regulation loops take tens of
# microseconds to settle, so the next conversion would read an unsettled
# current. The header's fixed seed draws the same mismatch sample in every run.
#
# Returns the decoded code. A conversion whose done never rose, or whose bits
# are neither low nor high, is an error that names its deck.
proc tester_spice::convert {name} {
    variable clock_ns
    variable start_edge
    variable last_strobe_edge
    variable done_edge
    upvar #0 ::tester_spice::${name}::state state

    set read_ns [expr {($done_edge + 0.5) * $clock_ns}]
    set stop_ns [expr {($done_edge + 1) * $clock_ns}]
    set strobe_ns [expr {$last_strobe_edge * $clock_ns}]
    set half [expr {[dict get $state vddd] / 2}]

    set params [format ".param vin_v=%.9f gain_code=%d ratio_code=%d" \
        [dict get $state volts] [dict get $state gain] [dict get $state ratio]]
    set control {}
    lappend control \
        "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xcore.vc) v(xcore.vr)" \
        "tran 2n ${stop_ns}n" \
        "meas tran done_at when v(done)=$half rise=1" \
        "echo @@done \$&done_at"
    set echo "echo @@bits"
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend control "meas tran bit$bit find v(code$bit) at=${read_ns}n"
        append echo " \$&bit$bit"
    }
    lappend control $echo

    # HELD DIFFERENCE BEFORE THE LAST STROBE
    # The strobe reaches the comparator about 0.4 ns after the clock edge.
    # Microvolts keep the digits that echo prints.
    lappend control \
        "let held_uv = (v(xcore.vc) - v(xcore.vr)) * 1e6" \
        "meas tran held_last find held_uv at=${strobe_ns}n" \
        "echo @@held \$&held_last"

    set deck [deck $name conversion $params [join $control \n]]
    set result [conversion_result [simulate $deck [dict get $state root]] $deck [dict get $state vddd]]
    dict set state held [dict get $result held]
    set code [dict get $result code]
    dict lappend state history [list [dict get $state gain] [dict get $state ratio] $code]
    return $code
}

# Code, done time and held plate difference (volts) from the log of a
# conversion deck
proc tester_spice::conversion_result {lines deck vddd} {
    variable clock_ns
    variable start_edge
    variable done_edge
    set done_at [lindex [fields $lines @@done 1 $deck] 0]
    set earliest [expr {$start_edge * $clock_ns * 1e-9}]
    set latest [expr {($done_edge + 1) * $clock_ns * 1e-9}]
    if {$done_at < $earliest || $done_at > $latest} {
        error "done rose at $done_at s in $deck, outside the conversion"
    }
    set levels [fields $lines @@bits 8 $deck]
    if {[catch {decode::code $levels $vddd} code]} {
        error "undecodable code in $deck: $code"
    }
    set held [expr {[lindex [fields $lines @@held 1 $deck] 0] * 1e-6}]
    return [dict create code $code done_at $done_at held $held]
}

# The core in place with bench sources for the sequencer: a track fall and one
# strobe at the given times (ns), both enables idle, the trim codes from the
# parameters gain_code and ratio_code, and the input at 0.85 V plus the
# parameter difference. The caller declares those three parameters.
proc tester_spice::core_sources {track_ns strobe_ns} {
    variable clock_ns
    return [string map [list @TRACK@ $track_ns @STROBE@ $strobe_ns @PERIOD@ $clock_ns] {
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
vvin vin_source 0 {0.85 + difference}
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
vtrack track_seq 0 pulse({vddd} 0 @TRACK@n 100p 100p 1u 2u)
vstrobe strobe_seq 0 pulse(0 {vddd} @STROBE@n 100p 100p {@PERIOD@n - 100p} 2u)
vidle idle_seq 0 0
xbuf_track track_seq vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbuf_src_en idle_seq vssd vssd vddd vddd src_en sky130_fd_sc_hd__buf_2
xbuf_snk_en idle_seq vssd vssd vddd vddd snk_en sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_seq vssd vssd vddd vddd strobe sky130_fd_sc_hd__buf_2
xcore vin vth iref track src_en snk_en strobe cmp
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0
+ ratio_code3 ratio_code2 ratio_code1 ratio_code0
+ vdda vssa vssd snap_pulse_core
}]
}

# Comparator threshold in place: the held difference (DAC plate minus
# reference plate, just before the strobe) at which the decision flips, with
# the core's own switches, plates and mirrors at the current codes. The
# sequencer is replaced by bench sources with the same edge times, so one
# process can bisect over fresh transients. Returns volts.
proc tester_spice::threshold {name {steps 11} {span 0.008}} {
    variable clock_ns
    upvar #0 ::tester_spice::${name}::state state
    set vddd [dict get $state vddd]
    set delay 0.41

    # Track falls on edge 16, the strobe rises on edge 18 and is read on edge 20.
    set track_ns [expr {16 * $clock_ns + $delay}]
    set strobe_ns [expr {18 * $clock_ns + $delay}]
    set before_ns [expr {18 * $clock_ns}]
    set read_ns [expr {20 * $clock_ns + $delay}]
    set gain [dict get $state gain]
    set ratio [dict get $state ratio]

    set params "\n.option reltol=1e-4\n.param difference=0\n.param gain_code=$gain ratio_code=$ratio"
    append params [core_sources $track_ns $strobe_ns]
    set control [string map [list @STEPS@ $steps @SPAN@ $span @BEFORE@ $before_ns \
        @READ@ $read_ns @HALF@ [expr {$vddd / 2}] @STOP@ [expr {$read_ns + 1}]] {
save v(xcore.vc) v(xcore.vr) v(cmp)
set low_input = -@SPAN@
set high_input = @SPAN@
set low_plates = 1e6
set high_plates = -1e6
repeat @STEPS@
  let trial = ($low_input + $high_input) / 2
  set trial_input = $&trial
  alterparam difference=$trial_input
  reset
  tran 0.5n @STOP@n
  let held_uv = (v(xcore.vc) - v(xcore.vr)) * 1e6
  meas tran plates find held_uv at=@BEFORE@n
  meas tran decided find v(cmp) at=@READ@n
  if decided gt @HALF@
    set high_input = $trial_input
    set high_plates = $&plates
  else
    set low_input = $trial_input
    set low_plates = $&plates
  end
end
echo @@threshold $low_plates $high_plates
}]
    set deck [deck $name threshold $params $control core]
    set lines [simulate $deck [dict get $state root]]
    lassign [fields $lines @@threshold 2 $deck] low high
    if {$low >= $high} {
        error "the decision did not flip within +-$span V in $deck"
    }
    return [expr {0.5e-6 * ($low + $high)}]
}

# Source and sink output currents in uA, at the current codes, with the
# enable on and both outputs and the dump node held at the threshold level
# through bench sources: the mirrors as they start the first pulse after tracking.
proc tester_spice::mirrors {name} {
    upvar #0 ::tester_spice::${name}::state state
    set params [format {
vdda vdda 0 {vdd}
iiref vdda iref 1.6u
riref vdda iref 100Meg
ciref vdda iref 1p
vgain4 g4 0 {vdd*%d}
vgain3 g3 0 {vdd*%d}
vgain2 g2 0 {vdd*%d}
vgain1 g1 0 {vdd*%d}
vgain0 g0 0 {vdd*%d}
vratio3 r3 0 {vdd*%d}
vratio2 r2 0 {vdd*%d}
vratio1 r1 0 {vdd*%d}
vratio0 r0 0 {vdd*%d}
venable en_source 0 {vdd}
renable en_source en 1k
xtrim iref src_ref snk_ref g4 g3 g2 g1 g0 r3 r2 r1 r0 vdda 0 trim_mirror
xsource out_source dump en src_ref vdda 0 rccm_p
xsink out_sink dump en snk_ref vdda 0 rccm_n
vsource out_source 0 0.85
vsink out_sink 0 0.85
vdump dump 0 0.85
} {*}[bits [dict get $state gain] 5] {*}[bits [dict get $state ratio] 4]]
    set control {
op
let source_ua = i(vsource) * 1e6
let sink_ua = -i(vsink) * 1e6
echo @@mirrors $&source_ua $&sink_ua
}
    set deck [deck $name mirrors $params $control {}]
    return [fields [simulate $deck [dict get $state root]] @@mirrors 2 $deck]
}

# A header at tt, 27 C and 1.8 V with the kit's models as signoff includes
# them, for runs outside signoff. Returns its path.
proc tester_spice::typical_header {dir} {
    set models [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
    set path [file join $dir header_tt.spice]
    set out [::open $path w]
    puts $out ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        puts $out ".include [file join $models $file]"
    }
    puts $out ".temp 27"
    puts $out ".param vdd=1.8 vddd=1.8"
    close $out
    return $path
}

# The project's leaf netlists and the kit buffer, for runs outside signoff
proc tester_spice::project_cells {dir root} {
    set path [file join $dir cells.spice]
    set out [::open $path w]
    foreach leaf {sample_switch rccm_p rccm_n trim_mirror comparator plate_follower} {
        puts $out ".include [file join $root build xschem $leaf.spice]"
    }
    puts $out ".include [file join $root build spice kit_cells.spice]"
    close $out
    return $path
}

# Bits of a code, most significant first
proc tester_spice::bits {code width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}
