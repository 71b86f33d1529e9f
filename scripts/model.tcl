# Model spectra at one corner and mismatch sample

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model {
    variable tones {23 101 199 293 389 487}

    # The sensor bench costs about 90 s of CPU a sample, too much for every model run, so the
    # comparator carries the sensor's 3-sigma residual offset budget of 0.1 mV in one sign.
    variable sensor_offset_lsb 0.1275
}

# Fit the model from the level and step benches of this corner and sample
proc model::fit {folder} {
    set root $fit::root
    fit::deck [file join $folder levels.sp] "glorz model fit: static levels" \
        [list [file join $root benches model_levels.inc]] ".option klu"
    fit::simulate [file join $folder levels.sp] levels.dat
    set levels [fit::levels [wave::read [file join $folder levels.dat]]]

    fit::deck [file join $folder step.sp] "glorz model fit: full-scale steps" \
        [list [file join $root benches board.inc] [file join $root benches settling_circuit.inc]] \
        [join {
            ".option klu"
            ".tran 5p 20.5n 0 50p"
            ".save v(clk) v(outp) v(outn) v(dvdd)"
            ".control"
            "set num_threads=1"
            "run"
            "linearize v(clk) v(outp) v(outn) v(dvdd)"
            "set wr_singlescale"
            "set wr_vecnames"
            "option numdgt=9"
            "wrdata step.dat v(clk) v(outp) v(outn) v(dvdd)"
            ".endc"
        } \n]
    fit::simulate [file join $folder step.sp] step.dat
    set table [wave::read [file join $folder step.dat]]
    set shapes {}
    foreach direction {rise fall} {
        lassign [fit::responses $table $direction] grid responses used
        lassign [fit::step_shape $grid $responses] shape error
        puts "fit $direction: [fit::picoseconds $shape] from $used edges, rms error [format %.4f $error]"
        dict set shapes $direction $shape
        dict set shapes ${direction}_error $error
    }
    return [list $levels $shapes]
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
proc model::run {folder binary arguments} {
    puts "run the model: $arguments"
    set log [file join $folder model.log]
    exec sh -c "cd '$folder' && vvp -n '$binary' $arguments > model.log 2>&1"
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
    variable sensor_offset_lsb
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    lassign [model::fit $folder] levels shapes
    set parameters [file join $folder model.params]
    set load_offset [model::load_offset_lsb $load_mismatch]
    fit::write_parameters $parameters $levels [dict get $shapes rise] [dict get $shapes fall] $sensor_offset_lsb $load_offset
    wave::figure load_offset_lsb $load_offset
    model::report_fit $levels $shapes

    set binary [model::compile $folder]
    set text [model::run $folder $binary "+parameters=model.params +prefix=tone"]
    set calibration [model::log_figures $text {cycles trim_code trim_half offset_before_lsb offset_after_lsb}]
    measure::report $calibration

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
