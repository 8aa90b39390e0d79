namespace eval decode {}

proc decode::code {levels vddd} {
    if {[llength $levels] != 8} {
        error "expected 8 bit levels, got [llength $levels]: '$levels'"
    }
    set code 0
    set bit 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "bit $bit reads '$level', not a voltage"
        }
        if {$level > 0.7 * $vddd} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {$level >= 0.3 * $vddd} {
            error "bit $bit at $level V is neither low nor high"
        }
        incr bit
    }
    return $code
}
