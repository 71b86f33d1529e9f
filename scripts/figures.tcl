# Figure lines of a run log

namespace eval figures {}

# Read every "name = number" line that a deck or its post script printed
proc figures::read {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set channel [open $path r]
    set found [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set found $name $value
            }
        }
    }
    close $channel
    return $found
}
