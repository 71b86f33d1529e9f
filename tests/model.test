# Model fit and agreement tests

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. scripts agreement.tcl]

set cases [file join [file dirname [info script]] cases]

# Levels table of 52 rows from v_od values in LSB, the pins around 1.7 V
proc levels_table {vod_lsb} {
    set lsb [dac::lsb]
    set table [dict create v(outp) {} v(outn) {}]
    foreach value $vod_lsb {
        dict lappend table v(outp) [expr {1.7 - $value * $lsb / 2.0}]
        dict lappend table v(outn) [expr {1.7 + $value * $lsb / 2.0}]
    }
    return $table
}

# Rows of a DAC with known segments, splits and trim steps
proc known_levels {} {
    set code0 -127.0
    set rows {}
    for {set cell 0} {$cell < 19} {incr cell} {
        lappend rows [expr {$code0 + 10.0 + $cell}]
    }
    set full $code0
    for {set cell 0} {$cell < 19} {incr cell} {
        set full [expr {$full + 10.0 + $cell}]
    }
    lappend rows $code0 [expr {$full + 0.25}]
    set split_sum 0.0
    for {set cell 0} {$cell < 19} {incr cell} {
        lappend rows [expr {$code0 + 5.0 + 0.5 * $cell}]
        set split_sum [expr {$split_sum + 5.0 + 0.5 * $cell}]
    }
    set zero [expr {$code0 + $split_sum + 0.3}]
    lappend rows $zero
    foreach step {0.125 0.25 0.5 1.0 0.0625} {
        lappend rows [expr {$zero + 0.01 + $step}]
    }
    lappend rows [expr {$zero + 0.01}]
    foreach step {0.125 0.25 0.5 1.0 0.0625} {
        lappend rows [expr {$zero - 2.0 * $step}]
    }
    return $rows
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Clock and v_od of full-scale steps built from known shapes
proc step_table {rise fall} {
    set table [dict create time {} v(clk) {} v(outp) {} v(outn) {} v(dvdd) {}]
    set lsb [dac::lsb]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 5e-12}]
        set phase [expr {fmod($time - 5.03e-9 + 10e-9, 5e-9)}]
        set cycle [expr {int(floor(($time - 5.03e-9) / 5e-9))}]
        set clock [expr {$time >= 5.03e-9 && $phase < 2.5e-9 ? 1.8 : 0.0}]
        set level [expr {$cycle % 2 ? -127.5 : 127.5}]
        if {$cycle < 0} {
            set value 0.0
        } elseif {$phase < 2.5e-9} {
            set value [expr {$level * [fit::shape $rise $phase]}]
        } else {
            set value [expr {$level * (1.0 - [fit::shape $fall [expr {$phase - 2.5e-9}]])}]
        }
        dict lappend table time $time
        dict lappend table v(clk) $clock
        dict lappend table v(outp) [expr {1.7 - $value * $lsb / 2.0}]
        dict lappend table v(outn) [expr {1.7 + $value * $lsb / 2.0}]
        dict lappend table v(dvdd) 1.8
    }
    return $table
}

puts "levels"

test levels-1 {segments, splits and trim steps come back from known rows} {
    set levels [fit::levels [levels_table [known_levels]]]
    list [near [dict get $levels code0] -127.0 1e-9] \
        [near [lindex [dict get $levels segments] 3] 13.0 1e-9] \
        [near [lindex [dict get $levels splits] 18] 14.0 1e-9] \
        [near [dict get $levels trim_offset] 0.3 1e-9] \
        [near [dict get $levels trim_sign] 0.01 1e-9] \
        [near [lindex [dict get $levels trim_plus] 3] 1.0 1e-9] \
        [near [lindex [dict get $levels trim_minus] 0] -0.25 1e-9] \
        [near [dict get $levels superposition_lsb] 0.25 1e-9]
} {1 1 1 1 1 1 1 1}

test levels-2 {swapped pins reverse every sign} {
    set rows {}
    foreach value [known_levels] {
        lappend rows [expr {-$value}]
    }
    set levels [fit::levels [levels_table $rows]]
    list [near [lindex [dict get $levels segments] 3] -13.0 1e-9] \
        [near [lindex [dict get $levels trim_plus] 3] -1.0 1e-9]
} {1 1}

test levels-3 {a table with a missing row fails} -body {
    fit::levels [levels_table [lrange [known_levels] 0 end-1]]
} -returnCodes error -match glob -result {*51 rows, expected 52*}

puts "step shape"

test shape-1 {nothing moves before the delay, and the bump peaks at its delay plus its time constant} {
    set shape {100e-12 40e-12 0.2 200e-12 50e-12}
    set before [fit::shape $shape 90e-12]
    set peak [expr {[fit::shape $shape 250e-12] - [fit::shape {100e-12 40e-12 0.0 200e-12 50e-12} 250e-12]}]
    list [near $before 0.0 1e-12] [near $peak 0.2 1e-9]
} {1 1}

test simplex-1 {the simplex finds the minimum of a bowl} {
    proc bowl {point} {
        lassign $point x y
        expr {($x - 3.0) ** 2 + 2.0 * ($y + 1.0) ** 2}
    }
    lassign [fit::simplex bowl {0.0 0.0} {1.0 1.0} 200] best value
    list [near [lindex $best 0] 3.0 1e-3] [near [lindex $best 1] -1.0 1e-3]
} {1 1}

test step-1 {a known overshoot and a known spike are fitted back from full-scale steps} {
    set rise {180e-12 40e-12 0.15 280e-12 90e-12}
    set fall {250e-12 45e-12 -0.25 170e-12 45e-12}
    set table [step_table $rise $fall]
    set result {}
    foreach direction {rise fall} expected [list $rise $fall] {
        lassign [fit::responses $table $direction] grid responses used
        lassign [fit::step_shape $grid $responses] shape error
        lappend result $used [near [lindex $shape 0] [lindex $expected 0] 5e-12] \
            [near [lindex $shape 1] [lindex $expected 1] 3e-12] \
            [near [lindex $shape 2] [lindex $expected 2] 0.01]
    }
    set result
} {2 1 1 1 1 1 1 1}

test step-2 {a run without full-scale steps fails} -body {
    set table [step_table {180e-12 40e-12 0.15 280e-12 90e-12} {250e-12 45e-12 -0.25 170e-12 45e-12}]
    set flat {}
    foreach value [dict get $table v(outp)] {
        lappend flat 1.7
    }
    dict set table v(outp) $flat
    dict set table v(outn) $flat
    fit::responses $table rise
} -returnCodes error -match glob -result {*no full-scale rise edge*}

puts "decks"

test inline-1 {project includes are inlined with the root filled in, the kit's are kept} {
    set text [fit::inline [file join $cases inline_top.inc]]
    list [string match "*rchild a b 1k*" $text] \
        [string match "*input_file=\"$fit::root/build/stim/probe.vec\"*" $text] \
        [string match "*.include /no/such/kit/models.spice*" $text] \
        [string match {*$ROOT*} $text]
} {1 1 1 0}

test inline-2 {a missing include fails} -body {
    fit::inline [file join $cases inline_missing.inc]
} -returnCodes error -match glob -result {no file at *not_there.inc}

test log-1 {figures are read from a model log} {
    dict get [model::log_figures "x\ncycles = 85\ntrim_code = -3\n" {cycles trim_code}] trim_code
} {-3}

test log-2 {a missing figure fails} -body {
    model::log_figures "cycles = 85\n" {cycles trim_code}
} -returnCodes error -match glob -result {*no figure trim_code*}

test log-3 {a garbled figure fails} -body {
    model::log_figures "cycles = 85\ntrim_code = x\n" {cycles trim_code}
} -returnCodes error -match glob -result {*no figure trim_code*}

test load-1 {a 1% load mismatch offsets both halves by 0.64 LSB, and its sign follows} {
    list [near [model::load_offset_lsb 0.01] 0.6375 1e-4] [near [model::load_offset_lsb -0.01] -0.6375 1e-4]
} {1 1}

puts "sensor trials"

# Trim codes of known_levels: zero half at -126.69 + split sum, steps of 0.125, 0.25, 0.5, 1 and 0.0625
test zero-level-1 {a trim code adds its own weights in its own sign} {
    set levels [fit::levels [levels_table [known_levels]]]
    set zero [fit::zero_level $levels 0 0 0]
    list [near [expr {[fit::zero_level $levels 1 5 1] - $zero}] [expr {0.01 + 0.125 + 0.5 + 0.0625}] 1e-9] \
        [near [expr {[fit::zero_level $levels 0 3 0] - $zero}] [expr {-2.0 * (0.125 + 0.25)}] 1e-9]
} {1 1}

test zero-level-2 {a code outside the trim array fails} -body {
    fit::zero_level [fit::levels [levels_table [known_levels]]] 1 16 0
} -returnCodes error -match glob -result {*magnitude 16*not a code of the trim array}

# Levels of a trim array of ideal 1/8 LSB steps with a given zero-half offset
proc trim_levels {zero} {
    dict create code0 0.0 trim_offset $zero splits [lrepeat 19 0.0] trim_sign 0.0 \
        trim_plus {0.125 0.25 0.5 1.0 0.0625} trim_minus {-0.125 -0.25 -0.5 -1.0 -0.0625}
}

test trials-1 {the trials lie nearest to -0.06 and +0.06 LSB, for offsets of either sign} {
    set result {}
    foreach zero {0.3 -0.3} {
        foreach trial [fit::trials [trim_levels $zero] 0.06] {
            lappend result [lrange $trial 0 2] [format %.4f [lindex $trial 3]]
        }
    }
    set result
} {{0 3 0} -0.0750 {0 2 0} 0.0500 {1 2 0} -0.0500 {1 3 0} 0.0750}

test trials-2 {an offset beyond the trim range fails} -body {
    fit::trials [trim_levels 2.3] 0.06
} -returnCodes error -match glob -result {no trim code puts the zero half near -0.060 LSB*}

# Two trials of a sensor whose StrongARM input is gain * (v_od - switching point), firing at
# rising edges 3 and 7, with the zero-half v_od at the given levels in LSB
proc sensor_table {low high switching gain {swap 0} {decision_sign 1}} {
    set lsb [dac::lsb]
    set table [dict create time {} v(clk) {} v(outp) {} v(outn) {} v(dvdd) {} v(decision) {} \
        v(xsensor.follow_p) {} v(xsensor.follow_n) {}]
    for {set index 0} {$index <= 820} {incr index} {
        set time [expr {$index * 50e-12}]
        set phase [expr {fmod($time, 5e-9)}]
        set clock [expr {$time >= 5e-9 && $phase < 2.5e-9 ? 1.8 : 0.0}]
        set level [expr {$time < 16e-9 ? $low : $high}]
        set sense [expr {$swap ? -1.0 : 1.0}]
        set latch [expr {$sense * $gain * ($level - $switching) * $lsb}]

        # DECISION 2 ns after the firing at 15 ns, then 2 ns after the one at 35 ns, and high before
        set fired [expr {$time < 37e-9 ? $low : $high}]
        set answer [expr {$decision_sign * $sense * ($fired - $switching) > 0 ? 1.8 : 0.0}]
        if {$time < 17e-9} {
            set answer 1.8
        }
        dict lappend table time $time
        dict lappend table v(clk) $clock
        dict lappend table v(outp) [expr {1.7 - $level * $lsb / 2.0}]
        dict lappend table v(outn) [expr {1.7 + $level * $lsb / 2.0}]
        dict lappend table v(dvdd) 1.8
        dict lappend table v(decision) $answer
        dict lappend table v(xsensor.follow_p) [expr {1.1 + $latch / 2.0}]
        dict lappend table v(xsensor.follow_n) [expr {1.1 - $latch / 2.0}]
    }
    return $table
}

test sensor-1 {a switching point of +0.05 LSB is an offset of -0.05 LSB, with the gain from the pins} {
    set result [fit::sensor_offset [sensor_table -0.03 0.04 0.05 1500.0] 3 7]
    list [near [dict get $result sensor_offset_lsb] -0.05 1e-9] \
        [near [dict get $result sensor_offset_uv] [expr {-0.05 * [dac::lsb] * 1e6}] 1e-6] \
        [near [dict get $result sensor_gain] 1500.0 1e-6] \
        [near [dict get $result sensor_trial_low_lsb] -0.03 1e-9] \
        [dict get $result sensor_decision_low] [dict get $result sensor_decision_high]
} {1 1 1 1 0 0}

test sensor-2 {a switching point below zero is a positive offset} {
    set result [fit::sensor_offset [sensor_table -0.03 0.04 -0.02 800.0] 3 7]
    list [near [dict get $result sensor_offset_lsb] 0.02 1e-9] [near [dict get $result sensor_gain] 800.0 1e-6] \
        [dict get $result sensor_decision_low] [dict get $result sensor_decision_high]
} {1 1 0 1}

test sensor-3 {followers read the wrong way round fail} -body {
    fit::sensor_offset [sensor_table -0.03 0.04 0.0 1500.0 1 1] 3 7
} -returnCodes error -match glob -result {*does not rise*}

test sensor-4 {a DECISION against a clear StrongARM input fails} -body {
    fit::sensor_offset [sensor_table -0.06 0.06 0.0 1500.0 0 -1] 3 7
} -returnCodes error -match glob -result {the trial fired at edge 3 decided 1 with -70.6 mV*}

test sensor-5 {trials that fire after the run ends fail} -body {
    fit::sensor_offset [sensor_table -0.03 0.04 0.0 1500.0] 3 12
} -returnCodes error -match glob -result {*rising edges, the second trial fires at edge 12}

test sensor-6 {trials at the same input fail} -body {
    fit::sensor_offset [sensor_table 0.02 0.02 0.0 1500.0] 3 7
} -returnCodes error -match glob -result {*too close to interpolate}

test sensor-7 {a run without the StrongARM input fails} -body {
    set table [sensor_table -0.03 0.04 0.0 1500.0]
    dict unset table v(xsensor.follow_n)
    fit::sensor_offset $table 3 7
} -returnCodes error -match glob -result {*no column v(xsensor.follow_n)*}

puts "agreement"

# Waveforms of a few cycles; the model is the transistors plus a difference a cycle
proc agreement_case {differences} {
    set lsb [dac::lsb]
    set times {}
    set vod {}
    set model_times {}
    set model_vod {}
    set edges {}
    set cycles [llength $differences]
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        lappend edges [expr {5.03e-9 + $cycle * 5e-9 + 0.01e-9}]
    }
    for {set index 0} {$index <= ($cycles + 2) * 500} {incr index} {
        set time [expr {$index * 1e-11}]
        lappend times $time
        lappend vod [expr {10.0 * $lsb}]
    }
    set model_edges {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        lappend model_edges [expr {5.03e-9 + $cycle * 5e-9}]
    }
    foreach difference $differences cycle [lrange $model_edges 0 end-1] {
        for {set point 0} {$point < 100} {incr point} {
            lappend model_times [expr {$cycle + $point * 5e-11}]
            lappend model_vod [expr {10.0 + $difference}]
        }
    }
    agreement::compare $edges $times $vod $model_edges $model_times $model_vod 0 [expr {$cycles - 1}] 2.0e-9
}

test compare-1 {a model 1 LSB high reads 1 LSB in samples and waveform} {
    set result [agreement_case {1.0 1.0 1.0}]
    list [near [dict get $result rms_lsb] 1.0 1e-9] [near [dict get $result waveform_rms_lsb] 1.0 1e-9] \
        [dict get $result samples]
} {1 1 3}

test compare-2 {the worst sample keeps its sign in either order} {
    list [dict get [agreement_case {0.5 -2.0}] worst_sample_lsb] [dict get [agreement_case {-2.0 0.5}] worst_sample_lsb]
} {-2.0 -2.0}

test compare-3 {rms over samples of 3 and 4 LSB is their quadratic mean} {
    near [dict get [agreement_case {3.0 4.0}] rms_lsb] [expr {sqrt(12.5)}] 1e-9
} {1}

test compare-4 {too few edges fail} -body {
    agreement::compare {1e-9 2e-9} {0 1e-8} {0 0} {1e-9 2e-9} {0 1e-8} {0 0} 0 5 2.0e-9
} -returnCodes error -match glob -result {*cycle 5 is needed*}

test read-model-1 {a model waveform is read as time in s and v_od in LSB} {
    lassign [agreement::read_model [file join $cases model_wave.dat]] times values
    list [near [lindex $times 1] 1e-11 1e-20] [lindex $values 1]
} {1 1.6}

test read-model-2 {a garbled model waveform fails} -body {
    agreement::read_model [file join $cases model_wave_garbled.dat]
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test read-model-3 {a missing model waveform fails} -body {
    agreement::read_model [file join $cases no_wave.dat]
} -returnCodes error -match glob -result {no model waveform at *}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
