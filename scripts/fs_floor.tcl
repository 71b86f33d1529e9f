# Spur at fs against the zero half and the data half's mean

source [file join [file dirname [info script]] model_runs.tcl]

namespace eval fs_floor {
    variable tones {23 101 199 293 389 487}
}

proc fs_floor::names {} {
    variable tones
    set names {sensor_offset_lsb trim_code offset_after_lsb offset_after_ideal_sensor_lsb}
    foreach tone $tones {
        lappend names tone${tone}_data_mean_lsb tone${tone}_fs_spur_dbc
    }
    return $names
}

# Square wave of x LSB at fs against a full-scale RZ tone
proc fs_floor::static_spur_dbc {zero mean} {
    set step [expr {abs($zero - $mean)}]
    if {$step < 1e-6} {
        set step 1e-6
    }
    return [expr {20.0 * log10($step) - 40.0}]
}

# Shares of the zero half against the data half's mean, for the tone of largest difference. The
# trim step leaves what a calibration with an ideal sensor leaves, and the sensor the rest.
proc fs_floor::shares {found} {
    variable tones
    set zero [dict get $found offset_after_lsb]
    set ideal [dict get $found offset_after_ideal_sensor_lsb]
    set worst ""
    foreach tone $tones {
        set mean [dict get $found tone${tone}_data_mean_lsb]
        if {$worst eq "" || abs($zero - $mean) > abs($zero - $worst)} {
            set worst $mean
        }
    }
    set spurs {}
    foreach tone $tones {
        lappend spurs [dict get $found tone${tone}_fs_spur_dbc]
    }
    return [dict create \
        inl_lsb [expr {0.0 - $worst}] \
        trim_lsb $ideal \
        sensor_lsb [expr {$zero - $ideal}] \
        difference_lsb [expr {$zero - $worst}] \
        static_dbc [fs_floor::static_spur_dbc $zero $worst] \
        model_dbc [tcl::mathfunc::max {*}$spurs]]
}

# Lines of both tables
proc fs_floor::tables {runs} {
    variable tones
    set header "run             zero (LSB)"
    foreach tone $tones {
        append header [format " | %-16s" "tone $tone"]
    }
    set lines [list "Zero half after calibration, data half's mean and spur at fs (model)" "" $header]
    set units [format "%-26s" ""]
    foreach tone $tones {
        append units " | mean LSB  fs dBc"
    }
    lappend lines $units
    foreach {point found} $runs {
        lassign $point corner sample
        set line [format "%-15s %+9.4f " "$corner $sample" [dict get $found offset_after_lsb]]
        foreach tone $tones {
            append line [format " | %+8.4f %7.2f" [dict get $found tone${tone}_data_mean_lsb] \
                [dict get $found tone${tone}_fs_spur_dbc]]
        }
        lappend lines $line
    }

    lappend lines "" "Shares of the zero half against the data half's mean (LSB), worst tone" ""
    lappend lines [format "%-15s %6s %9s %9s %9s %9s %10s %10s" run trim "INL" "trim step" sensor total \
        "static dBc" "model dBc"]
    set worst ""
    foreach {point found} $runs {
        lassign $point corner sample
        set shares [fs_floor::shares $found]
        lappend lines [format "%-15s %+6.1f %+9.4f %+9.4f %+9.4f %+9.4f %10.2f %10.2f" "$corner $sample" \
            [dict get $found trim_code] [dict get $shares inl_lsb] [dict get $shares trim_lsb] \
            [dict get $shares sensor_lsb] [dict get $shares difference_lsb] [dict get $shares static_dbc] \
            [dict get $shares model_dbc]]
        if {$worst eq "" || [dict get $shares model_dbc] > [lindex $worst 1]} {
            set worst [list "$corner $sample" [dict get $shares model_dbc]]
        }
    }
    lappend lines "" [format "worst spur at fs: %.2f dBc (%s), %.2f dB from -60 dBc" [lindex $worst 1] \
        [lindex $worst 0] [expr {[lindex $worst 1] + 60.0}]]
    return $lines
}

proc fs_floor::main {spec} {
    puts "read the model runs under $spec"
    set runs [runs::read $spec model command.log [fs_floor::names]]
    puts [join [fs_floor::tables $runs] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "fs_floor.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/fs_floor.tcl SPEC_FOLDER"
        exit 1
    }
    if {[catch {fs_floor::main [lindex $argv 0]} message]} {
        puts stderr "fs-floor: $message"
        exit 1
    }
}
