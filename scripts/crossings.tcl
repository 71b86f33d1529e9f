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
    sensor {decision_pos decision_neg input_pos_lsb input_neg_lsb power_enabled_mw power_disabled_uw}
    sensor_noise {decision_noise_uv}
    settling {settle_ns}
}

# The unit bench probes the drains inside the array, which only the schematic names
set options {unit --schematic}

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
if {$empty > 0} {
    puts "crossings: $empty figures were not produced"
    exit 1
}
