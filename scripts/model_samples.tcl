# Model samples beside the calibration bench's

source [file join [file dirname [info script]] model_runs.tcl]

namespace eval samples {
    variable model_names {offset_before_lsb trim_code offset_after_lsb sensor_offset_lsb}
    variable calibration_names {offset_before_signed_lsb trim_code offset_after_signed_lsb}
}

# Pair each model run with the calibration run of the same corner and sample
proc samples::pairs {model calibration} {
    set result {}
    foreach {point found} $model {
        if {![dict exists $calibration $point]} {
            lassign $point corner sample
            error "no calibration run at $corner sample $sample"
        }
        lappend result $point $found [dict get $calibration $point]
    }
    return $result
}

proc samples::table {pairs} {
    set lines [list \
        "Zero-half offset before and after calibration, model against transistors (LSB)" "" \
        [format "%-15s %9s %9s %7s %7s %9s %9s %9s" run "model" "trans." "model" "trans." "model" "trans." "sensor"] \
        [format "%-15s %19s %15s %19s %9s" "" "untrimmed" "trim code" "after" "model"]]
    set sum 0.0
    set count 0
    set same 0
    foreach {point model calibration} $pairs {
        lassign $point corner sample
        set before [dict get $model offset_before_lsb]
        set transistor [dict get $calibration offset_before_signed_lsb]
        lappend lines [format "%-15s %+9.4f %+9.4f %+7.1f %+7.1f %+9.4f %+9.4f %+9.4f" "$corner $sample" \
            $before $transistor [dict get $model trim_code] [dict get $calibration trim_code] \
            [dict get $model offset_after_lsb] [dict get $calibration offset_after_signed_lsb] \
            [dict get $model sensor_offset_lsb]]
        set sum [expr {$sum + ($before - $transistor) ** 2}]
        incr count
        if {[dict get $model trim_code] == [dict get $calibration trim_code]} {
            incr same
        }
    }
    lappend lines "" [format "untrimmed offsets differ by %.4f LSB rms; %d of %d trim codes are equal" \
        [expr {sqrt($sum / $count)}] $same $count]
    return $lines
}

proc samples::main {model_spec calibration_spec} {
    variable model_names
    variable calibration_names
    puts "read the model runs under $model_spec"
    set model [runs::read $model_spec model command.log $model_names]
    puts "read the calibration runs under $calibration_spec"
    set calibration [runs::read $calibration_spec calibration post.log $calibration_names]
    puts [join [samples::table [samples::pairs $model $calibration]] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "model_samples.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/model_samples.tcl MODEL_SPEC_FOLDER CALIBRATION_SPEC_FOLDER"
        exit 1
    }
    if {[catch {samples::main {*}$argv} message]} {
        puts stderr "model-samples: $message"
        exit 1
    }
}
