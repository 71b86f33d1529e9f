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
