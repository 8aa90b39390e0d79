source [file join [file dirname [file normalize [info script]]] lib point.tcl]
source [file join $root benches lib model_point.tcl]
source [file join $root model linearity.tcl]
source [file join $root trim tester_model.tcl]

set lsb [expr {0.8 / 256.0}]
set vth 0.85
set points_per_code 20
set tone_points 1024
set tone_cycles 509
set tone_amplitude_lsb 124

# Comparator offset sigma: the larger of the 0.3 mV budget and the 30-sample run
# (signoff sim signoff/snap_pulse.toml comparator --corner tt --samples 30), 0.448 mV.
set offset_sigma [expr {max(0.3e-3, 0.448e-3)}]

# The charge per pulse of both mirrors, every class of turn-on, at one sign and then
# the other, at the larger of the 0.15 fC budget and the extracted charges.
set charge_budget 0.15e-15
set trim_failed 0

proc figures {variant params trim_params} {
    global lsb vth points_per_code tone_points tone_cycles tone_amplitude_lsb
    set dir [file join [point::env DIR] model_run]

    # A trim that runs off its range leaves the codes of its last reading. The
    # variant is measured there for the record, and the bench fails at the end.
    set tester [tester_model::open [dict create params $trim_params dir $dir]]
    if {[catch {snap_trim::run $tester} trim]} {
        if {![string match "*ran off*" $trim]} {
            error "trim of $variant failed: $trim"
        }
        puts stderr "trim of $variant failed: $trim"
        puts "${variant}_trim_failed = 1"
        lassign $snap_trim::last_codes gain ratio
        set ::trim_failed 1
    } else {
        puts "${variant}_trim_failed = 0"
        set gain [dict get $trim gain]
        set ratio [dict get $trim ratio]
    }
    {*}$tester close

    set codes [model::convert $params $gain $ratio [linearity::ramp_volts $vth $lsb $points_per_code] $dir]
    if {[catch {linearity::ramp $codes} ramp]} {
        error "$variant at gain $gain, ratio $ratio: $ramp"
    }
    set codes [model::convert $params $gain $ratio \
        [linearity::tone_volts $vth $lsb $tone_points $tone_cycles $tone_amplitude_lsb] $dir]
    if {[catch {linearity::sndr $codes $tone_cycles} sndr]} {
        error "$variant at gain $gain, ratio $ratio: $sndr"
    }

    puts "${variant}_gain_code = $gain"
    puts "${variant}_ratio_code = $ratio"
    set result [dict create dnl_lsb [dict get $ramp dnl_lsb] inl_lsb [dict get $ramp inl_lsb] \
        missing_codes [dict get $ramp missing_codes] sndr_db $sndr]
    foreach name {dnl_lsb inl_lsb sndr_db} {
        puts [format "%s_%s = %.4f" $variant $name [dict get $result $name]]
    }
    puts "${variant}_missing_codes = [dict get $result missing_codes]"
    return $result
}

if {[catch {
    puts "# Every figure below comes from the real-number model (model/snap_pulse_model.sv)"
    puts "# with parameters extracted from block runs at this point and at the trim condition."
    set trim_params [model_point::parameters 1]
    if {[model_point::at_trim_condition]} {
        set point_params $trim_params
    } else {
        set point_params [model_point::parameters]
    }

    set charge $charge_budget
    set charge_names {}
    foreach mirror {source sink} {
        foreach class {first same opposite} {
            lappend charge_names ${mirror}_charge_$class
        }
    }
    foreach name $charge_names {
        set charge [expr {max($charge, abs([model::parameter $point_params $name]))}]
    }
    set charge_plus {}
    set charge_minus {}
    foreach name $charge_names {
        lappend charge_plus $name $charge
        lappend charge_minus $name [expr {-$charge}]
    }
    set offset_point [model::parameter $point_params comparator_offset]
    set offset_trim [model::parameter $trim_params comparator_offset]

    set variants [dict create \
        nominal {} \
        offset_plus [list comparator_offset [expr {$offset_sigma * 3}]] \
        offset_minus [list comparator_offset [expr {$offset_sigma * -3}]] \
        charge_plus $charge_plus \
        charge_minus $charge_minus]

    # DNL BUDGET
    # With the parameter budget set (make dnl-budget), each error term is set to zero in
    # turn in place of the five variants. An offset of "zero" replaces the extracted
    # offsets rather than moving them.
    if {[info exists ::env(SIGNOFF_BUDGET)] && $::env(SIGNOFF_BUDGET) == 1} {
        set no_charge {}
        foreach name $charge_names {
            lappend no_charge $name 0
        }
        set no_memory {source_memory 0 sink_memory 0}
        set no_offset {offset_zero 0}
        set no_pedestal {dac_pedestal 0 ref_pedestal 0}
        set none [concat $no_charge $no_memory $no_pedestal]
        set variants [dict create \
            nominal {} \
            no_charge $no_charge \
            no_memory $no_memory \
            no_offset $no_offset \
            no_pedestal $no_pedestal \
            none [concat $none {offset_zero 0}] \
            none_offset_plus [concat $none [list offset_zero [expr {$offset_sigma * 3}]]]]
    }
    puts [format "model_offset_sigma_mv = %.4f" [expr {$offset_sigma * 1e3}]]
    puts [format "model_charge_fc = %.4f" [expr {$charge * 1e15}]]

    set results {}
    set work [file join [point::env DIR] model_run]
    file mkdir $work
    dict for {variant change} $variants {
        # An offset variant moves the extracted offset of each condition by the same amount.
        set point_change $change
        set trim_change $change
        if {[dict exists $change comparator_offset]} {
            set shift [dict get $change comparator_offset]
            dict set point_change comparator_offset [expr {$offset_point + $shift}]
            dict set trim_change comparator_offset [expr {$offset_trim + $shift}]
        }
        if {[dict exists $change offset_zero]} {
            set level [dict get $change offset_zero]
            dict unset point_change offset_zero
            dict unset trim_change offset_zero
            dict set point_change comparator_offset $level
            dict set trim_change comparator_offset $level
        }
        set params [model::variant $point_params [file join $work $variant.params] $point_change]
        set trim_variant [model::variant $trim_params [file join $work ${variant}_trim.params] $trim_change]
        dict set results $variant [figures $variant $params $trim_variant]
    }

    set worst [linearity::worst $results {dnl_lsb inl_lsb missing_codes sndr_db}]
    puts "# Worst of the model variants"
    puts [format "dnl_lsb = %.4f" [dict get $worst dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $worst inl_lsb]]
    puts "missing_codes = [expr {int([dict get $worst missing_codes])}]"
    puts [format "sndr_db = %.3f" [dict get $worst sndr_db]]
} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
if {$trim_failed} {
    exit 1
}
