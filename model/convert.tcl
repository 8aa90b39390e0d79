source [file join [file dirname [file normalize [info script]]] model.tcl]

if {[llength $argv] < 4} {
    puts stderr "usage: tclsh model/convert.tcl PARAMS GAIN RATIO VOLTS..."
    exit 2
}
lassign $argv params gain ratio
if {[catch {model::convert $params $gain $ratio [lrange $argv 3 end] \
        [file join $model::root build model]} codes]} {
    puts stderr $codes
    exit 1
}
foreach volts [lrange $argv 3 end] code $codes {
    puts "$volts V: code $code"
}
