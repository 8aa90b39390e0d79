namespace eval sim_log {}

# Whole-number figures printed as "name = N" in a simulation log, as a dict.
# Each name must be printed exactly once; a missing, repeated or garbled figure
# is an error naming the log.
proc sim_log::figures {output names log} {
    set figures {}
    foreach line [split $output \n] {
        foreach name $names {
            if {[regexp "^$name\\s*=" $line]} {
                if {![regexp "^$name = (\\d+)\$" $line -> value]} {
                    error "$log has '$line', not a whole number"
                }
                if {[dict exists $figures $name]} {
                    error "$log printed $name twice"
                }
                dict set figures $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$log printed no '$name = N'"
        }
    }
    return $figures
}
