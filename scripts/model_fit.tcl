# Model parameters from block benches

source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells 19
}

# Inline a project file and the project files it includes, with $ROOT replaced
proc fit::inline {path} {
    variable root
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file pathtype $name] eq "relative"} {
                set name [file normalize [file join [file dirname $path] $name]]
            }
            if {[string first $root/ $name] == 0} {
                lappend lines "* inlined from [string range $name [string length $root/] end]"
                lappend lines [fit::inline $name]
                continue
            }
            set line ".include $name"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Write a deck for the corner and sample that signoff set
proc fit::deck {path title files analysis} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include $cells"
    puts $channel ".option reltol=1e-3"
    foreach file $files {
        puts $channel [fit::inline $file]
    }
    puts $channel $analysis
    puts $channel ".end"
    close $channel
}

# Run ngspice in batch in the deck's folder, failing on any error
proc fit::simulate {deck output} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete -force [file join $folder $output]
    puts "simulate [file tail $deck]"
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice reported '$line' on $deck"
        }
    }
    if {![file exists [file join $folder $output]]} {
        error "ngspice wrote no [file tail $output] for $deck"
    }
}

# Static levels in LSB from the rows of the levels bench
proc fit::levels {table} {
    variable cells
    set lsb [dac::lsb]
    set vod {}
    foreach value [measure::vod $table] {
        lappend vod [expr {$value / $lsb}]
    }
    if {[llength $vod] != 52} {
        error "the levels table has [llength $vod] rows, expected 52"
    }
    set code0 [lindex $vod 19]
    set segments {}
    set splits {}
    set split_sum 0.0
    set segment_sum 0.0
    for {set cell 0} {$cell < $cells} {incr cell} {
        set segment [expr {[lindex $vod $cell] - $code0}]
        set split [expr {[lindex $vod [expr {21 + $cell}]] - $code0}]
        lappend segments $segment
        lappend splits $split
        set segment_sum [expr {$segment_sum + $segment}]
        set split_sum [expr {$split_sum + $split}]
    }
    set zero [lindex $vod 40]
    set plus_zero [lindex $vod 46]
    set trim_plus {}
    set trim_minus {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend trim_plus [expr {[lindex $vod [expr {41 + $bit}]] - $plus_zero}]
        lappend trim_minus [expr {[lindex $vod [expr {47 + $bit}]] - $zero}]
    }
    return [dict create \
        code0 $code0 \
        segments $segments \
        splits $splits \
        trim_offset [expr {$zero - $code0 - $split_sum}] \
        trim_sign [expr {$plus_zero - $zero}] \
        trim_plus $trim_plus \
        trim_minus $trim_minus \
        superposition_lsb [expr {[lindex $vod 20] - $code0 - $segment_sum}]]
}

# Normalised step response: zero before the delay, a second-order rise, and one bump
proc fit::shape {shape time} {
    lassign $shape delay tau bump bump_delay bump_tau
    set value 0.0
    if {$time > $delay} {
        set rise [expr {($time - $delay) / $tau}]
        set value [expr {1.0 - (1.0 + $rise) * exp(-$rise)}]
    }
    if {$time > $bump_delay} {
        set width [expr {($time - $bump_delay) / $bump_tau}]
        set value [expr {$value + $bump * $width * exp(1.0 - $width)}]
    }
    return $value
}

# Squared error of a shape against sampled responses
proc fit::shape_error {shape times responses} {
    lassign $shape delay tau bump bump_delay bump_tau
    if {$tau <= 1e-13 || $bump_tau <= 1e-13} {
        return 1e30
    }
    set sum 0.0
    foreach time $times response $responses {
        set error [expr {[fit::shape $shape $time] - $response}]
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# Minimise a function of a parameter list by the simplex method, a fixed number of steps
proc fit::simplex {function start scales steps} {
    set count [llength $start]
    set points [list $start]
    for {set index 0} {$index < $count} {incr index} {
        set point $start
        lset point $index [expr {[lindex $start $index] + [lindex $scales $index]}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$function $point]
    }
    for {set step 0} {$step < $steps} {incr step} {
        # Order the vertices, best first
        set order [lsort -real -indices $values]
        set sorted_points {}
        set sorted_values {}
        foreach index $order {
            lappend sorted_points [lindex $points $index]
            lappend sorted_values [lindex $values $index]
        }
        set points $sorted_points
        set values $sorted_values

        # Reflect the worst vertex through the centroid of the others
        set centroid [lrepeat $count 0.0]
        foreach point [lrange $points 0 end-1] {
            for {set index 0} {$index < $count} {incr index} {
                lset centroid $index [expr {[lindex $centroid $index] + [lindex $point $index] / $count}]
            }
        }
        set worst [lindex $points end]
        set reflected [fit::blend $centroid $worst -1.0]
        set reflected_value [{*}$function $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [fit::blend $centroid $worst -2.0]
            set expanded_value [{*}$function $expanded]
            if {$expanded_value < $reflected_value} {
                lset points end $expanded
                lset values end $expanded_value
            } else {
                lset points end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $reflected_value
        } else {
            set contracted [fit::blend $centroid $worst 0.5]
            set contracted_value [{*}$function $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset points end $contracted
                lset values end $contracted_value
            } else {
                # Shrink towards the best vertex
                set best [lindex $points 0]
                for {set index 1} {$index <= $count} {incr index} {
                    set point [fit::blend $best [lindex $points $index] 0.5]
                    lset points $index $point
                    lset values $index [{*}$function $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Point centre + factor * (point - centre)
proc fit::blend {centre point factor} {
    set result {}
    foreach c $centre p $point {
        lappend result [expr {$c + $factor * ($p - $c)}]
    }
    return $result
}

# Normalised responses after each clock edge of one direction, averaged on a 10 ps grid
proc fit::responses {table direction} {
    set times [wave::column $table time]
    set vod [measure::vod $table]
    set level [measure::threshold $table]
    set edges [wave::crossings $times [wave::column $table v(clk)] $level $direction]

    # Skip the first edge, which follows the start, and any edge without a whole half after it
    set grid {}
    for {set index 0} {$index < 250} {incr index} {
        lappend grid [expr {$index * 1e-11}]
    }
    set sums [lrepeat [llength $grid] 0.0]
    set used 0
    foreach edge [lrange $edges 1 end] {
        if {$edge + 2.48e-9 > [lindex $times end]} {
            continue
        }
        set before [wave::mean $times $vod [expr {$edge - 0.3e-9}] [expr {$edge - 0.05e-9}]]
        set after [wave::mean $times $vod [expr {$edge + 2.2e-9}] [expr {$edge + 2.45e-9}]]
        set step [expr {$after - $before}]
        if {abs($step) < 100 * [dac::lsb]} {
            continue
        }
        set index 0
        foreach offset $grid {
            set value [wave::at $times $vod [expr {$edge + $offset}]]
            lset sums $index [expr {[lindex $sums $index] + ($value - $before) / $step}]
            incr index
        }
        incr used
    }
    if {$used == 0} {
        error "the step run has no full-scale $direction edge with a whole half after it"
    }
    set responses {}
    foreach sum $sums {
        lappend responses [expr {$sum / $used}]
    }
    return [list $grid $responses $used]
}

# Fit delay, time constant and bump of one edge direction
proc fit::step_shape {grid responses} {
    # Start from the 10%, 50% and 90% crossings and the largest excursion
    set t10 [lindex [wave::crossings $grid $responses 0.1 rise] 0]
    set t50 [lindex [wave::crossings $grid $responses 0.5 rise] 0]
    set t90 [lindex [wave::crossings $grid $responses 0.9 rise] 0]
    if {$t10 eq "" || $t50 eq "" || $t90 eq ""} {
        error "the averaged step never crosses 10%, 50% and 90%"
    }
    set tau [expr {max(($t90 - $t10) / 3.36, 5e-12)}]
    set delay [expr {$t50 - 1.68 * $tau}]
    set bump 0.0
    set bump_time $t50
    foreach time $grid response $responses {
        set excursion [expr {$time < $t50 ? min($response, 0.0) : max($response - 1.0, 0.0)}]
        if {abs($excursion) > abs($bump)} {
            set bump $excursion
            set bump_time $time
        }
    }
    set bump_tau 1e-10
    set start [list $delay $tau $bump [expr {$bump_time - $bump_tau}] $bump_tau]
    set scales [list 2e-11 1e-11 0.02 2e-11 2e-11]
    lassign [fit::simplex [list fit::shape_error_on $grid $responses] $start $scales 300] shape error
    return [list $shape [expr {sqrt($error / [llength $grid])}]]
}

proc fit::shape_error_on {grid responses shape} {
    return [fit::shape_error $shape $grid $responses]
}

# Write the parameters for the model, one name and its values a line
proc fit::write_parameters {path levels rise fall sensor_offset {load_offset 0.0}} {
    set channel [open $path w]
    foreach name {code0 trim_offset trim_sign} {
        puts $channel "$name [dict get $levels $name]"
    }
    foreach name {segments splits trim_plus trim_minus} {
        puts $channel "$name [dict get $levels $name]"
    }
    puts $channel "rise [fit::picoseconds $rise]"
    puts $channel "fall [fit::picoseconds $fall]"
    puts $channel "sensor_offset $sensor_offset"
    puts $channel "load_offset $load_offset"
    close $channel
}

# Shape with its times in picoseconds
proc fit::picoseconds {shape} {
    lassign $shape delay tau bump bump_delay bump_tau
    return [list [expr {$delay * 1e12}] [expr {$tau * 1e12}] $bump [expr {$bump_delay * 1e12}] [expr {$bump_tau * 1e12}]]
}

# Zero-half level in LSB at a trim code, as the model sums it
proc fit::zero_level {levels sign magnitude half} {
    if {$sign ni {0 1} || $half ni {0 1} || ![string is integer -strict $magnitude] || $magnitude < 0 || $magnitude > 15} {
        error "trim code sign $sign, magnitude $magnitude, half step $half is not a code of the trim array"
    }
    set weights [dict get $levels [expr {$sign ? "trim_plus" : "trim_minus"}]]
    set level [expr {[dict get $levels code0] + [dict get $levels trim_offset]}]
    foreach split [dict get $levels splits] {
        set level [expr {$level + $split}]
    }
    if {$sign} {
        set level [expr {$level + [dict get $levels trim_sign]}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($magnitude >> $bit) & 1} {
            set level [expr {$level + [lindex $weights $bit]}]
        }
    }
    if {$half} {
        set level [expr {$level + [lindex $weights 4]}]
    }
    return $level
}

# Two trial codes whose zero-half levels lie nearest to -target and +target LSB
proc fit::trials {levels target} {
    set result {}
    foreach goal [list [expr {-$target}] $target] {
        set best ""
        foreach sign {0 1} {
            for {set magnitude 0} {$magnitude < 16} {incr magnitude} {
                foreach half {0 1} {
                    set level [fit::zero_level $levels $sign $magnitude $half]
                    if {$best eq "" || abs($level - $goal) < abs([lindex $best 3] - $goal)} {
                        set best [list $sign $magnitude $half $level]
                    }
                }
            }
        }

        # A code farther than a half step from its goal means the offset is out of trim range
        if {abs([lindex $best 3] - $goal) > 0.0625} {
            error "no trim code puts the zero half near [format %+.3f $goal] LSB (nearest [format %+.3f [lindex $best 3]] LSB)"
        }
        lappend result $best
    }
    return $result
}

# Sensor offset from two trials, each read at the rising CLK edge (counted from 1) that fires the
# StrongARM. The StrongARM input is interpolated to zero between the trials, and the offset is the
# value that the model's comparator adds to the zero-half level, in LSB.
proc fit::sensor_offset {table first_edge second_edge} {
    set lsb [dac::lsb]
    set times [wave::column $table time]
    set level [measure::threshold $table]
    set vod [measure::vod $table]
    set latch {}
    foreach p [wave::column $table v(xsensor.follow_p)] n [wave::column $table v(xsensor.follow_n)] {
        lappend latch [expr {$p - $n}]
    }
    set decision [wave::column $table v(decision)]
    set edges [wave::crossings $times [wave::column $table v(clk)] $level rise]
    if {[llength $edges] < $second_edge} {
        error "the run has [llength $edges] rising edges, the second trial fires at edge $second_edge"
    }

    # Settled input over the last nanosecond of the zero half, StrongARM input at the firing edge,
    # and DECISION just before the next rising edge, where the logic reads it. The StrongARM takes
    # up to 2 ns to resolve at ff_hot.
    set trials {}
    foreach number [list $first_edge $second_edge] {
        set edge [lindex $edges [expr {$number - 1}]]
        set input [expr {[wave::mean $times $vod [expr {$edge - 1.0e-9}] $edge] / $lsb}]
        set strongarm [wave::at $times $latch $edge]
        set answer [expr {[wave::at $times $decision [expr {$edge + $dac::period - 0.1e-9}]] > $level}]
        if {abs($strongarm) > 0.02 && $answer != ($strongarm > 0)} {
            error "the trial fired at edge $number decided $answer with [format %+.1f [expr {1e3 * $strongarm}]] mV at the StrongARM"
        }
        lappend trials [list $input $strongarm $answer]
    }
    lassign $trials first second
    lassign $first input_low latch_low decision_low
    lassign $second input_high latch_high decision_high
    if {$input_high - $input_low < 0.01} {
        error "the trials lie [format %.4f [expr {$input_high - $input_low}]] LSB apart, too close to interpolate"
    }
    set slope [expr {($latch_high - $latch_low) / ($input_high - $input_low)}]
    if {$slope <= 0.0} {
        error "the StrongARM input does not rise from the lower trial to the upper one"
    }
    set switching [expr {$input_low - $latch_low / $slope}]
    return [dict create \
        sensor_offset_lsb [expr {-$switching}] \
        sensor_offset_uv [expr {-$switching * $lsb * 1e6}] \
        sensor_gain [expr {$slope / $lsb}] \
        sensor_trial_low_lsb $input_low \
        sensor_trial_high_lsb $input_high \
        sensor_latch_low_mv [expr {1e3 * $latch_low}] \
        sensor_latch_high_mv [expr {1e3 * $latch_high}] \
        sensor_decision_low $decision_low \
        sensor_decision_high $decision_high]
}
