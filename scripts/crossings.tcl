# Crossings of supply, temperature and passives

source [file join [file dirname [info script]] figures.tcl]

set config signoff/extra/crossings.toml
set out build/crossings
set corners {ss_hot_low ff_cold_high ff_hot_low tt_avdd_low tt_dvdd_low ss_low_passives ff_high_passives}
set benches {
    clock {delay_ns duty_error_pct power_mw}
    latch {clock_to_output_ns zero_dp_pct latch_power_mw}
    unit {lsb_ua source_margin_mv rout_unit_mohm}
    bias {settle_ns vbc_ripple_mv ibsense_on_ua power_mw}
    trim {step_plus_lsb step_minus_lsb half_plus0_lsb}
    sensor {decision_pos decision_neg input_pos_lsb input_neg_lsb residual_uv hold_margin_ps power_enabled_mw power_disabled_uw}
    sensor_noise {decision_noise_uv hold_memory}
    settling {settle_ns}
}

# The unit bench probes the drains inside the array, which only the schematic names
set options {unit --schematic}

# Take the number of parallel runs from -j N
set jobs 1
if {[lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "usage: tclsh scripts/crossings.tcl ?-j N? ?BENCH ...?"
        exit 1
    }
}
set calibrate [expr {[llength $argv] == 0 || "calibration" in $argv}]

# Run only the benches named on the command line, if any
if {[llength $argv] > 0} {
    set chosen {}
    foreach {bench names} $benches {
        if {$bench in $argv} {
            lappend chosen $bench $names
        }
    }
    set benches $chosen
    set out [file join $out [join $argv -]]
}

# Run every bench once at every crossing, one corner at a time because the block benches
# that draw on one supply only refuse a list of corners that differ in the other
file mkdir $out
set table [dict create]
foreach {bench names} $benches {
    foreach corner $corners {
        set folder [file join $out $bench-$corner]
        puts "crossings: $bench at $corner"
        set extra [expr {[dict exists $options $bench] ? [dict get $options $bench] : ""}]
        if {[catch {exec signoff sim $config $bench --corner $corner --samples 0 {*}$extra --out $folder -j 1 >@ stdout 2>@ stderr} message]} {
            puts "crossings: $bench at $corner missed a row or failed: $message"
        }
        set log [file join $folder spec $bench $corner run.log]
        if {![file exists $log]} {
            foreach name $names {
                dict set table $bench.$name $corner "no run"
            }
            continue
        }
        set found [figures::read $log]
        set post [file join $folder spec $bench $corner post.log]
        if {[file exists $post]} {
            set found [dict merge $found [figures::read $post]]
        }
        foreach name $names {
            if {[dict exists $found $name]} {
                dict set table $bench.$name $corner [format %.4g [dict get $found $name]]
            } else {
                dict set table $bench.$name $corner "missing"
            }
        }
    }
}

# Calibrate five mismatch samples at every crossing, and list each sample's code and offsets
set calibration_rows {}
if {$calibrate} {
    foreach corner $corners {
        set folder [file join $out calibration-$corner]
        puts "crossings: calibration at $corner, five samples"
        if {[catch {exec signoff sim $config calibration --corner $corner --samples 5 --out $folder -j $jobs >@ stdout 2>@ stderr} message]} {
            puts "crossings: calibration at $corner missed a row or failed: $message"
        }
        for {set sample 1} {$sample <= 5} {incr sample} {
            set post [file join $folder spec calibration ${corner}_sample_$sample post.log]
            set cells [list $corner $sample]
            if {![file exists $post]} {
                lappend cells "no run" "no run" "no run" "no run"
            } else {
                set found [figures::read $post]
                foreach name {offset_before_signed_lsb trim_code offset_after_signed_lsb cycles} {
                    lappend cells [expr {[dict exists $found $name] ? [format %.4g [dict get $found $name]] : "missing"}]
                }
            }
            lappend calibration_rows $cells
        }
    }
}

# Write the table, then fail where a cell is empty
set empty 0
set channel [open [file join $out table.md] w]
puts $channel "| Figure | [join $corners { | }] |"
puts $channel "|---|[string repeat ---| [llength $corners]]"
dict for {figure row} $table {
    set cells {}
    foreach corner $corners {
        set cell [dict get $row $corner]
        if {$cell in {"no run" missing}} {
            incr empty
        }
        lappend cells $cell
    }
    puts $channel "| $figure | [join $cells { | }] |"
}
close $channel
puts "crossings: table in [file join $out table.md]"
if {[llength $calibration_rows] > 0} {
    set channel [open [file join $out calibration.md] w]
    puts $channel "| Crossing | Sample | Untrimmed (LSB) | Trim code (steps) | After calibration (LSB) | Cycles to CAL_DONE |"
    puts $channel "|---|---|---|---|---|---|"
    foreach cells $calibration_rows {
        foreach cell [lrange $cells 2 end] {
            if {$cell in {"no run" missing}} {
                incr empty
            }
        }
        puts $channel "| [join $cells { | }] |"
    }
    close $channel
    puts "crossings: calibration table in [file join $out calibration.md]"
}
if {$empty > 0} {
    puts "crossings: $empty figures were not produced"
    exit 1
}
