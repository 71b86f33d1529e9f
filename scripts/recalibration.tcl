# Offset with the cold trim code held at higher temperatures

source [file join [file dirname [info script]] figures.tcl]

namespace eval recalibration {}

# Offset at a temperature with another temperature's code, from that temperature's own run.
# The run gives the untrimmed offset and, through its own code, the trim step of this sample.
proc recalibration::held {before after code held_code fallback_step} {
    foreach value [list $before $after $code $held_code $fallback_step] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$code != 0} {
        set step [expr {($after - $before) / double($code)}]
    } else {
        set step $fallback_step
    }
    if {$step <= 0} {
        error "a trim step of $step LSB does not move the offset up with the code"
    }
    return [expr {$before + $held_code * $step}]
}

# Largest rise from the calibration temperature over which every held offset stays within the limit
proc recalibration::temperature_step {temperatures worst limit} {
    if {[llength $temperatures] != [llength $worst] || [llength $temperatures] < 2} {
        error "expected one worst offset for each of two or more temperatures"
    }
    set cold [lindex $temperatures 0]
    if {[lindex $worst 0] > $limit} {
        error "the offset exceeds the limit at the calibration temperature itself"
    }
    for {set index 1} {$index < [llength $temperatures]} {incr index} {
        set low [lindex $temperatures [expr {$index - 1}]]
        set high [lindex $temperatures $index]
        set low_value [lindex $worst [expr {$index - 1}]]
        set high_value [lindex $worst $index]
        if {$high <= $low} {
            error "temperatures must rise"
        }
        if {$high_value > $limit} {
            set crossing [expr {$low + ($limit - $low_value) / ($high_value - $low_value) * ($high - $low)}]
            return [expr {$crossing - $cold}]
        }
    }
    return [expr {[lindex $temperatures end] - $cold}]
}

# Read the calibration figures of one run folder
proc recalibration::run_figures {folder} {
    set found [figures::read [file join $folder post.log]]
    set values {}
    foreach name {offset_before_signed_lsb offset_after_signed_lsb trim_code} {
        if {![dict exists $found $name]} {
            error "[file join $folder post.log] has no figure $name"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

if {[info script] eq $::argv0} {
    set out build/recalibration
    set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
    set temperatures {-40 27 125}
    set samples 5
    set limit 0.5

    # Calibrate every sample at each temperature
    puts "recalibration: $samples samples at [join $temperatures {, }] C"
    exec signoff sim signoff/glorz.toml calibration --corner tt --at temp=[join $temperatures ,] \
        --samples $samples --out $out -j $jobs >@ stdout 2>@ stderr

    # Hold each sample's cold code at the other temperatures
    set worst {}
    set lines {}
    foreach temperature $temperatures {
        set largest 0.0
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set cold [recalibration::run_figures [lindex [glob [file join $out spec calibration tt_temp_[lindex $temperatures 0]*_sample_$sample]] 0]]
            set here [recalibration::run_figures [lindex [glob [file join $out spec calibration tt_temp_${temperature}*_sample_$sample]] 0]]
            lassign $cold cold_before cold_after cold_code
            lassign $here before after code
            set fallback [expr {$cold_code != 0 ? ($cold_after - $cold_before) / double($cold_code) : 0.125}]
            set held [recalibration::held $before $after $code $cold_code $fallback]
            lappend lines [format "| %d | %d | %+.3f | %+d | %+.3f | %+d | %+.3f |" $sample $temperature $before $code $after $cold_code $held]
            set largest [expr {max($largest, abs($held))}]
        }
        lappend worst $largest
    }

    # Report the table and the step
    puts "| Sample | Temperature (C) | Untrimmed (LSB) | Own code | Own result (LSB) | Cold code | Cold code held (LSB) |"
    puts "|---|---|---|---|---|---|---|"
    puts [join $lines \n]
    foreach temperature $temperatures value $worst {
        puts [format "recalibration: largest offset with the cold code at %d C: %.3f LSB" $temperature $value]
    }
    puts [format "recalibration: temperature step = %.0f C" [recalibration::temperature_step $temperatures $worst $limit]]
}
