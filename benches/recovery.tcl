source [file join [file dirname [file normalize [info script]]] lib point.tcl]

# Two conversions at the centre codes: the first at the given input, the second at
# 0.85 V as soon as the sequencer takes a start again (64 tracking clocks after done).
# The input moves to 0.85 V one clock after the first done.
set frame 232
set first_done [expr {$tester_spice::done_edge}]
set second_done [expr {$tester_spice::done_edge + $frame}]
set clock $tester_spice::clock_ns

proc codes_after {tester first} {
    global frame first_done second_done clock
    set half [expr {[point::env VDDD] / 2}]
    set params ".param conversions=2 frame_clocks=$frame vin_v=$first gain_code=16 ratio_code=8"
    set control [list "save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)" \
        "stop when time=[expr {($first_done + 1) * $clock}]n" \
        "tran 2n [expr {($second_done + 1) * $clock}]n" \
        "alter vvin dc=0.85" \
        "resume" \
        "meas tran first_at when v(done)=$half rise=1" \
        "meas tran second_at when v(done)=$half rise=2" \
        "echo @@done \$&first_at \$&second_at"]
    foreach name {first second} edge [list $first_done $second_done] {
        set echo "echo @@$name"
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend control "meas tran ${name}_$bit find v(code$bit) at=[expr {($edge + 0.5) * $clock}]n"
            append echo " \$&${name}_$bit"
        }
        lappend control $echo
    }
    set deck "recovery_[string map {. p} $first]"
    set lines [{*}$tester run $deck $params [join $control \n]]

    lassign [tester_spice::fields $lines @@done 2 $deck] first_at second_at
    foreach at [list $first_at $second_at] edge [list $first_done $second_done] {
        if {abs($at - $edge * $clock * 1e-9) > $clock * 1e-9} {
            error "$deck: done rose at $at s, not on edge $edge"
        }
    }
    set codes {}
    foreach name {first second} {
        if {[catch {decode::code [tester_spice::fields $lines @@$name 8 $deck] [point::env VDDD]} code]} {
            error "$deck: undecodable $name code: $code"
        }
        lappend codes $code
    }
    return $codes
}

set tester [tester_spice::open [dict create dir [point::env DIR] header [point::env HEADER] \
    netlist [point::env NETLIST] root $root vddd [point::env VDDD]]]
set results {}
foreach {name volts} {inside 1.05 high 1.5 low 0.2} {
    if {[catch {codes_after $tester $volts} codes]} {
        puts stderr "recovery: $codes"
        exit 1
    }
    lassign $codes first second
    puts "${name}_first_code = $first"
    puts "${name}_code = $second"
    dict set results $name $second
}
{*}$tester close

set worst 0
foreach name {high low} {
    set error [expr {[dict get $results $name] - [dict get $results inside]}]
    if {abs($error) > abs($worst)} {
        set worst $error
    }
}
puts "error_lsb = $worst"
