# Model against transistors on the 64-sample pattern

source [file join [file dirname [info script]] model.tcl]

namespace eval agreement {
    variable cycles 70
    variable first_compared 6
    variable sample_delay 2.0e-9
    variable model_first_edge 5.03e-9
}

# Codes of the pattern, one a clock cycle from the first edge
proc agreement::write_codes {path cycles} {
    set channel [open $path w]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        puts $channel [dac::pattern_code $cycle]
    }
    close $channel
}

# Model waveform written as time in ns and v_od in LSB
proc agreement::read_model {path} {
    if {![file readable $path]} {
        error "no model waveform at $path"
    }
    set channel [open $path r]
    set times {}
    set values {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path line $line_number is not a time and a value"
        }
        lappend times [expr {[lindex $line 0] * 1e-9}]
        lappend values [lindex $line 1]
    }
    close $channel
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    return [list $times $values]
}

# Rms differences of the data-half samples and of whole cycles, in LSB
proc agreement::compare {edges times vod model_edges model_times model_vod first last sample_delay} {
    set lsb [dac::lsb]
    if {[llength $edges] <= $last || [llength $model_edges] <= $last} {
        error "the runs have [llength $edges] and [llength $model_edges] edges, cycle $last is needed"
    }
    set sample_sum 0.0
    set samples 0
    set wave_sum 0.0
    set wave_points 0
    set worst 0.0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set edge [lindex $edges $cycle]
        set model_edge [lindex $model_edges $cycle]
        set transistor [expr {[wave::at $times $vod [expr {$edge + $sample_delay}]] / $lsb}]
        set model [wave::at $model_times $model_vod [expr {$model_edge + $sample_delay}]]
        set difference [expr {$model - $transistor}]
        set sample_sum [expr {$sample_sum + $difference * $difference}]
        incr samples
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }

        # Compare every model point of the cycle with the transistors at the same time after the edge
        set next_model_edge [lindex $model_edges [expr {$cycle + 1}]]
        if {$next_model_edge eq ""} {
            set next_model_edge [expr {$model_edge + $dac::period}]
        }
        foreach time $model_times value $model_vod {
            if {$time < $model_edge || $time >= $next_model_edge} {
                continue
            }
            set transistor [expr {[wave::at $times $vod [expr {$time - $model_edge + $edge}]] / $lsb}]
            set difference [expr {$value - $transistor}]
            set wave_sum [expr {$wave_sum + $difference * $difference}]
            incr wave_points
        }
    }
    if {$wave_points == 0} {
        error "no model points fall in the compared cycles"
    }
    return [dict create \
        rms_lsb [expr {sqrt($sample_sum / $samples)}] \
        worst_sample_lsb $worst \
        waveform_rms_lsb [expr {sqrt($wave_sum / $wave_points)}] \
        samples $samples]
}

# Fit, run the pattern on transistors and on the model, and compare them
proc agreement::main {} {
    variable cycles
    variable first_compared
    variable sample_delay
    variable model_first_edge
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set root $fit::root
    lassign [model::fit $folder 0] levels shapes
    fit::write_parameters [file join $folder model.params] $levels [dict get $shapes rise] [dict get $shapes fall] 0.0
    model::report_fit $levels $shapes

    # Transistors with calibration held in reset, so the trim stays at code 0 as in the model
    set stop [expr {(6.5 + $cycles * 5.0) * 1e-9}]
    fit::deck [file join $folder pattern.sp] "glorz agreement: the pattern on transistors" \
        [list [file join $root benches board.inc] [file join $root benches agreement.inc] \
            [file join $root benches pattern_stimulus.inc]] \
        [join [list \
            ".option klu" \
            ".option chgtol=1e-13" \
            ".tran 10p $stop 0 50p" \
            ".save v(clk) v(outp) v(outn) v(dvdd)" \
            ".control" \
            "set num_threads=1" \
            "run" \
            "linearize v(clk) v(outp) v(outn) v(dvdd)" \
            "set wr_singlescale" \
            "set wr_vecnames" \
            "option numdgt=9" \
            "wrdata pattern.dat v(clk) v(outp) v(outn) v(dvdd)" \
            ".endc"] \n]
    fit::simulate [file join $folder pattern.sp] pattern.dat
    set table [wave::read [file join $folder pattern.dat]]
    set times [wave::column $table time]
    set edges [wave::crossings $times [wave::column $table v(clk)] [measure::threshold $table] rise]

    # The model on the same codes, its clock edges on the transistor bench's nominal times
    agreement::write_codes [file join $folder codes.txt] $cycles
    set binary [model::compile $folder]
    model::run $folder $binary "+parameters=model.params +codes=codes.txt +steps=500"
    lassign [agreement::read_model [file join $folder model_wave.dat]] model_times model_vod
    set model_edges {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend model_edges [expr {$model_first_edge + $cycle * $dac::period}]
    }
    set result [agreement::compare $edges $times [measure::vod $table] $model_edges $model_times $model_vod \
        $first_compared [expr {$first_compared + $dac::pattern_length - 1}] $sample_delay]
    measure::report $result
}

if {[info exists argv0] && [file tail $argv0] eq "agreement.tcl"} {
    agreement::main
}
