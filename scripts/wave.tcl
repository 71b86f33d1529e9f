# Waveform tables

namespace eval wave {}

# Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames
proc wave::read {path} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set header [string trim [gets $channel]]
    if {[llength $header] < 2} {
        close $channel
        error "$path has no column names"
    }
    set names $header
    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $channel
            error "$path line $line_number has [llength $line] fields, expected $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "$path line $line_number: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    close $channel
    if {[llength $columns([lindex $names 0])] < 2} {
        error "$path holds fewer than two rows"
    }
    return [array get columns]
}

# Fetch one column, failing where it is missing
proc wave::column {table name} {
    set found [dict exists $table $name]
    if {!$found} {
        error "the table has no column $name (it has [lsort [dict keys $table]])"
    }
    return [dict get $table $name]
}

# Times at which a signal crosses a level in one direction (rise or fall)
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Index of the last sample at or before a time, by bisection
proc wave::index_at {times when} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$when <= [lindex $times 0]} {
        return 0
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of a signal at one time
proc wave::at {times values when} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$when < $first || $when > $last} {
        error "time $when lies outside the waveform ($first to $last)"
    }
    set low [wave::index_at $times $when]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# Time average of a signal between two times, by the trapezoidal rule
proc wave::mean {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set area 0.0
    set previous_time $from
    set previous_value [wave::at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last_value [wave::at $times $values $to]
    set area [expr {$area + 0.5 * ($last_value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Largest magnitude of a list, keeping its sign
proc wave::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Print one figure as signoff reads it
proc wave::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
