set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root benches lib sim_log.tcl]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join $root build sequencer]
}
file mkdir $dir

set ideal [file join $root tests cases model_ideal.params]
set model_sources [list [file join $root model snap_pulse_model.sv] [file join $root rtl snap_pulse_seq.sv]]

proc give_up {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# SLOW COMPARATOR
# The ideal converter with a comparator that needs 2 ns plus 3 ns per factor e of
# overdrive below 1 mV, so it misses the read (two periods, 15.6 ns) below about 11 uV.
proc slow_comparator {ideal path} {
    if {[catch {model::variant $ideal $path {comparator_resolve 2e-9 comparator_tau 3e-9}} message]} {
        give_up $message
    }
}

# One Icarus run; returns the value printed under each name, and stops the bench
# on a failed build, a failed run or a missing figure.
proc simulate {dir name sources defines names} {
    set image [file join $dir $name.vvp]
    set arguments {}
    foreach {macro value} $defines {
        lappend arguments "-D$macro=\"$value\""
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$arguments {*}$sources 2>@1} message]} {
        give_up "iverilog failed on $name: $message"
    }
    set failed [catch {exec vvp -n $image 2>@1} output]
    set log [file join $dir $name.log]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$failed} {
        give_up "$name did not run to its end (log $log): [lrange [split $output \n] end-5 end]"
    }

    # The first 40 complaints; the log keeps them all.
    set shown 0
    foreach line [split $output \n] {
        if {[regexp {^(FAIL|ERROR|\S+ unknown )} $line] && [incr shown] <= 40} {
            puts $line
        }
    }
    if {[catch {sim_log::figures $output $names $log} figures]} {
        give_up $figures
    }
    return $figures
}

# SELF-CHECKING BENCH AROUND THE MODEL
set slow [file join $dir model_slow_comparator.params]
slow_comparator $ideal $slow
set bench [simulate $dir sequencer_tb \
    [list [file join $root benches sequencer_tb.sv] {*}$model_sources] \
    [list MODEL_PARAMS $ideal SLOW_PARAMS $slow] {checks failures}]
if {[dict get $bench checks] == 0} {
    give_up "sequencer_tb made no checks"
}
puts "checks = [dict get $bench checks]"
puts "failures = [dict get $bench failures]"

# RESET TEST ON THE SEQUENCER ALONE
set reset [simulate $dir sequencer_reset_tb \
    [list [file join $root benches sequencer_reset_tb.sv] [file join $root rtl snap_pulse_seq.sv]] \
    {} {initialised unknown_outputs}]
if {[dict get $reset initialised] != 0} {
    give_up "[dict get $reset initialised] registers or outputs had a value before reset, so the reset test proves nothing"
}
puts "unknown_outputs = [dict get $reset unknown_outputs]"
