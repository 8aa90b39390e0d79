source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

namespace eval tester_model {
    variable count 0
}

# Opens a model converter. options: params (the parameter file) and dir (the
# folder of its simulation image). Returns the tester command prefix.
proc tester_model::open {options} {
    variable count
    set name m[incr count]
    namespace eval ::tester_model::$name {}
    upvar #0 ::tester_model::${name}::state state
    set state [dict merge {gain 16 ratio 8 volts 0.85} $options]
    foreach key {params dir} {
        if {![dict exists $state $key]} {
            error "tester_model: no $key given"
        }
    }
    return [list ::tester_model::call $name]
}

proc tester_model::call {name verb args} {
    upvar #0 ::tester_model::${name}::state state
    switch -- $verb {
        apply { dict set state volts [lindex $args 0] }
        codes {
            dict set state gain [lindex $args 0]
            dict set state ratio [lindex $args 1]
        }
        read {
            return [lindex [model::convert [dict get $state params] [dict get $state gain] \
                [dict get $state ratio] [list [dict get $state volts]] [dict get $state dir]] 0]
        }
        close { namespace delete ::tester_model::$name }
        default { error "tester_model: unknown verb $verb" }
    }
    return
}
