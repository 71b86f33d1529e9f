# Model spectra at one corner and mismatch sample

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model {
    variable tones {23 101 199 293 389 487}

    # Store for 24 cycles, not the logic's 36, to save CPU time. From the settled operating point
    # this leaves about 11 uV of the 36-cycle offset at ss_cold and under 2 uV at tt and ff_hot.
    variable storage_cycles 24

    # Trial schedule of the present sensor cell, and the trial inputs of the offset fit
    variable settle_cycles 5
    variable trial_lsb 0.06

    # The full-scale steps of the shape fit lie in the first four clock cycles
    variable steps_end 20.5e-9
}

# Rising edges that fire the StrongARM for the two trials
proc model::firing_edges {} {
    variable storage_cycles
    variable settle_cycles
    set first [expr {$storage_cycles + $settle_cycles + 1}]
    return [list $first [expr {$first + $settle_cycles + 2}]]
}

# Fit the model from the level and whole-circuit decks of this corner and sample. Without the
# sensor, the whole-circuit deck stops after the steps.
proc model::fit {folder {with_sensor 1}} {
    variable storage_cycles
    variable settle_cycles
    variable trial_lsb
    variable steps_end
    set root $fit::root
    fit::deck [file join $folder levels.sp] "glorz model fit: static levels" \
        [list [file join $root benches model_levels.inc]] ".option klu"
    fit::simulate [file join $folder levels.sp] levels.dat
    set levels [fit::levels [wave::read [file join $folder levels.dat]]]

    # Trials just below and above zero, from the static levels
    set codes {0 0 0 0 0 0}
    if {$with_sensor} {
        lassign [fit::trials $levels $trial_lsb] low high
        set codes [concat [lrange $low 0 2] [lrange $high 0 2]]
    }
    lassign $codes low_sign low_magnitude low_half high_sign high_magnitude high_half

    # Steps with the sensor off and the settling bench's time step, then storage and trials with
    # the calibration bench's, whose looser charge tolerance would blur the edges
    set steps "v(clk) v(outp) v(outn) v(dvdd)"
    set analyses [list \
        "tran 5p $steps_end 0 50p" \
        "linearize $steps" \
        "wrdata steps.dat $steps"]
    if {$with_sensor} {
        set stop [expr {([lindex [model::firing_edges] 1] + 1) * $dac::period}]
        set trials "$steps v(decision) v(xsensor.follow_p) v(xsensor.follow_n)"
        lappend analyses \
            "let sense_high = v(dvdd)\[0\]" \
            "alter vsense_logic dc=\$&sense_high" \
            "option chgtol=1e-13" \
            "tran 10p $stop 0 200p" \
            "linearize $trials" \
            "wrdata sensor.dat $trials"
    }
    fit::deck [file join $folder circuit.sp] "glorz model fit: full-scale steps and sensor trials" \
        [list [file join $root benches model_circuit.inc]] \
        [join [list \
            ".param storage_cycles=$storage_cycles settle_cycles=$settle_cycles" \
            ".param first_sign=$low_sign first_magnitude=$low_magnitude first_half=$low_half" \
            ".param second_sign=$high_sign second_magnitude=$high_magnitude second_half=$high_half" \
            ".option klu" \
            ".control" \
            "set num_threads=1" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "option numdgt=9" \
            {*}$analyses \
            ".endc"] \n]
    fit::simulate [file join $folder circuit.sp] [expr {$with_sensor ? "sensor.dat" : "steps.dat"}]

    # Edge shapes
    set table [wave::read [file join $folder steps.dat]]
    set shapes {}
    foreach direction {rise fall} {
        lassign [fit::responses $table $direction] grid responses used
        lassign [fit::step_shape $grid $responses] shape error
        puts "fit $direction: [fit::picoseconds $shape] from $used edges, rms error [format %.4f $error]"
        dict set shapes $direction $shape
        dict set shapes ${direction}_error $error
    }

    set sensor {}
    if {$with_sensor} {
        set table [wave::read [file join $folder sensor.dat]]
        set sensor [fit::sensor_offset $table {*}[model::firing_edges]]
        puts "sensor trials at [format %+.4f [dict get $sensor sensor_trial_low_lsb]] and\
            [format %+.4f [dict get $sensor sensor_trial_high_lsb]] LSB"
    }
    return [list $levels $shapes $sensor]
}

# Compile the model with the search logic and its testbench
proc model::compile {folder} {
    set root $fit::root
    set sources [list \
        [file join $root logic trim_search.sv] \
        [file join $root model offset_comparator.sv] \
        [file join $root model glorz_model.sv] \
        [file join $root model tb_glorz_model.sv]]
    set binary [file join $folder glorz_model.vvp]
    puts "compile the model"
    exec iverilog -g2012 -o $binary {*}$sources 2>@1
    return $binary
}

# Run the model on the test tones and read back its figures
proc model::run {folder binary arguments {name model.log}} {
    puts "run the model: $arguments"
    set log [file join $folder $name]
    exec sh -c "cd '$folder' && vvp -n '$binary' $arguments > '$name' 2>&1"
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string match "*FAIL*" $text] || [string match "*ERROR*" $text]} {
        error "the model run failed:\n$text"
    }
    return $text
}

# Offset of both halves from a relative mismatch of the two 50 ohm loads. Each pin sinks half
# the full scale in the zero half, and the 100 ohm between the pins halves the difference.
proc model::load_offset_lsb {mismatch} {
    set pin_amps [expr {$dac::full_scale_amps / 2.0}]
    return [expr {$pin_amps * 50.0 * $mismatch * 100.0 / (100.0 + 100.0) / [dac::lsb]}]
}

# Print the fitted parameters that the datasheet quotes
proc model::report_fit {levels shapes} {
    lassign [fit::picoseconds [dict get $shapes rise]] delay tau bump
    wave::figure rise_delay_ps $delay
    wave::figure rise_tau_ps $tau
    wave::figure rise_overshoot_pct [expr {100.0 * $bump}]
    lassign [fit::picoseconds [dict get $shapes fall]] delay tau bump
    wave::figure fall_delay_ps $delay
    wave::figure fall_tau_ps $tau
    wave::figure fall_spike_pct [expr {100.0 * $bump}]
    wave::figure shape_error_rise_pct [expr {100.0 * [dict get $shapes rise_error]}]
    wave::figure shape_error_fall_pct [expr {100.0 * [dict get $shapes fall_error]}]
    wave::figure superposition_lsb [dict get $levels superposition_lsb]
}

# Figures a model log prints as name = number
proc model::log_figures {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "the model log has no figure $name"
        }
        dict set result $name $value
    }
    return $result
}

# Fit, calibrate and take the spectra of the six tones
proc model::main {{load_mismatch 0.0}} {
    variable tones
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    lassign [model::fit $folder] levels shapes sensor
    set parameters [file join $folder model.params]
    set load_offset [model::load_offset_lsb $load_mismatch]
    fit::write_parameters $parameters $levels [dict get $shapes rise] [dict get $shapes fall] \
        [dict get $sensor sensor_offset_lsb] $load_offset
    wave::figure load_offset_lsb $load_offset
    model::report_fit $levels $shapes
    measure::report $sensor

    set binary [model::compile $folder]
    set text [model::run $folder $binary "+parameters=model.params +prefix=tone"]
    set calibration [model::log_figures $text {cycles trim_code trim_half offset_before_lsb offset_after_lsb}]
    measure::report $calibration
    # The size of the offset after calibration, for rows that hold it to a limit of either sign
    wave::figure offset_after_size_lsb [expr {abs([dict get $calibration offset_after_lsb])}]
    set means {}
    foreach tone $tones {
        lappend means tone${tone}_data_mean_lsb
    }
    measure::report [model::log_figures $text $means]

    # Calibrate again with an ideal sensor, which tells the sensor's share of the zero half after
    # calibration from the trim step's
    fit::write_parameters [file join $folder ideal_sensor.params] $levels [dict get $shapes rise] \
        [dict get $shapes fall] 0.0 $load_offset
    set text [model::run $folder $binary "+parameters=ideal_sensor.params +calibration_only" ideal_sensor.log]
    wave::figure offset_after_ideal_sensor_lsb [dict get [model::log_figures $text offset_after_lsb] offset_after_lsb]

    set records {}
    foreach tone $tones {
        puts "spectrum of tone $tone"
        set record [spectrum::analyse [file join $folder tone_$tone.dat]]
        wave::figure tone${tone}_sfdr_nyquist1_dbc [dict get $record sfdr_nyquist1_dbc]
        wave::figure tone${tone}_sfdr_nyquist2_dbc [dict get $record sfdr_nyquist2_dbc]
        wave::figure tone${tone}_fs_spur_dbc [dict get $record fs_spur_dbc]
        wave::figure tone${tone}_dc_dbc [dict get $record dc_dbc]
        lappend records $record
    }
    set worst [spectrum::worst $records]
    foreach name {sfdr_nyquist1_dbc sfdr_nyquist2_dbc fs_spur_dbc dc_dbc} {
        wave::figure $name [dict get $worst $name]
    }
}

# An optional argument sets the relative mismatch of the board's loads
if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set load_mismatch [lindex $argv 0]
    if {$load_mismatch eq ""} {
        set load_mismatch 0.0
    }
    if {![string is double -strict $load_mismatch]} {
        puts stderr "usage: tclsh scripts/model.tcl ?LOAD_MISMATCH?"
        exit 1
    }
    model::main $load_mismatch
}
