# Measurement tests

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts figures.tcl]
source [file join [file dirname [info script]] .. scripts recalibration.tcl]

set cases [file join [file dirname [info script]] cases]

# Build a run of ideal square clock edges with a settable DAC response
proc synthetic {args} {
    array set option {
        cycles 150 step 20e-12 gain 1.0 offset_lsb 0.0 zero_lsb 0.0 zero_after_lsb 0.0
        done_edge 77 reset_time 12.5e-9 lag 0.3e-9 swap 0 power 0.01 tau 0.0 tau_fall 0.0 code_of pattern trim 0 half 0
        storage_edge 2 storage_cycles 24 zero_search_lsb {} autozero 1
    }
    array set option $args
    set lsb [dac::lsb]
    set period 5e-9
    set table [dict create time {} v(clk) {} v(outp) {} v(outn) {} v(dvdd) {} v(rst_n) {} v(cal_done) {} energy {}]
    set done_time [expr {5.04e-9 + ($option(done_edge) - 1) * $period + 0.3e-9}]
    set storage_time [expr {5.04e-9 + ($option(storage_edge) - 1) * $period + 0.3e-9}]
    set storage_end [expr {$storage_time + $option(storage_cycles) * $period}]
    if {$option(zero_search_lsb) eq ""} {
        set option(zero_search_lsb) $option(zero_lsb)
    }
    if {$option(autozero)} {
        dict set table v(xdut.autozero) {}
    }
    set points [expr {int($option(cycles) * $period / $option(step))}]
    for {set index 0} {$index <= $points} {incr index} {
        set time [expr {$index * $option(step)}]
        set phase [expr {fmod($time - 5.04e-9 + 100 * $period, $period)}]
        set clock [expr {$phase < 2.5e-9 && $time >= 5.04e-9 ? 1.8 : 0.0}]
        set late [expr {$time - $option(lag)}]
        set phase [expr {fmod($late - 5.04e-9 + 100 * $period, $period)}]
        set edge [expr {int(floor(($late - 5.04e-9) / $period)) + 1}]
        if {$phase < 2.5e-9 && $edge >= 1} {
            if {$option(code_of) eq "pattern"} {
                set code [dac::pattern_code [expr {$edge - 1}]]
            } else {
                set code [expr {$edge % 2 ? 255 : 0}]
            }
            set target [expr {$option(gain) * [dac::ideal $code] + $option(offset_lsb) * $lsb}]
            set tau [expr {$target < 0 && $option(tau_fall) > 0 ? $option(tau_fall) : $option(tau)}]
            if {$tau > 0} {
                set target [expr {$target * (1.0 - exp(-$phase / $tau))}]
            }
        } else {
            if {$time < $storage_end} {
                set target [expr {$option(zero_lsb) * $lsb}]
            } elseif {$time < $done_time} {
                set target [expr {$option(zero_search_lsb) * $lsb}]
            } else {
                set target [expr {$option(zero_after_lsb) * $lsb}]
            }
        }
        if {$option(swap)} {
            set target [expr {-$target}]
        }
        dict lappend table time $time
        dict lappend table v(clk) $clock
        dict lappend table v(outp) [expr {1.7 - $target / 2.0}]
        dict lappend table v(outn) [expr {1.7 + $target / 2.0}]
        dict lappend table v(dvdd) 1.8
        dict lappend table v(rst_n) [expr {$time < $option(reset_time) ? 0.0 : 1.8}]
        dict lappend table v(cal_done) [expr {$time < $done_time ? 0.0 : 1.8}]
        dict lappend table energy [expr {$option(power) * $time}]
        if {$option(autozero)} {
            dict lappend table v(xdut.autozero) [expr {$time >= $storage_time && $time < $storage_end ? 1.8 : 0.0}]
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            dict lappend table v(xdut.trim$bit) [expr {($option(trim) >> $bit) & 1 ? 1.8 : 0.0}]
        }
        dict lappend table v(xdut.trim_half) [expr {$option(half) ? 1.8 : 0.0}]
    }
    return $table
}

puts "measure.test: building synthetic runs"
set ideal_run [synthetic]

test lsb-1 {one LSB is 0.784 mV} {
    format %.4f [expr {[dac::lsb] * 1e3}]
} 0.7843

test pattern-codes-1 {the sine reaches both ends of the code range} {
    set codes {}
    for {set index 0} {$index < 64} {incr index} {
        lappend codes [dac::pattern_code $index]
    }
    list [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes]
} {0 255}

test bits-1 {code 0x4b turns on four unary cells and binary bits 0, 1, 3} {
    dac::bits 75
} {1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 1 0 1}

test bits-2 {an out-of-range code fails} -body {
    dac::bits 256
} -returnCodes error -match glob -result {*not an 8-bit code*}

test worst-1 {worst keeps the largest magnitude in either order} {
    list [wave::worst {0.2 -0.7 0.5}] [wave::worst {0.5 -0.7 0.2}] [wave::worst {-0.1 0.3}] [wave::worst {0.3 -0.1}]
} {-0.7 -0.7 0.3 0.3}

test crossings-1 {rising and falling crossings of a triangle are told apart} {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [wave::crossings $times $values 1 rise] [wave::crossings $times $values 1 fall]
} {{0.5 2.5} {1.5 3.5}}

test mean-1 {mean of a ramp over a window} {
    format %.3f [wave::mean {0 1 2 3 4} {0 1 2 3 4} 1 3]
} 2.000

test read-1 {a missing table fails} -body {
    wave::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no waveform table*}

test read-2 {a table with a word in a number column fails} -body {
    wave::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-3 {a table with a short row fails} -body {
    wave::read [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*fields, expected*}

test read-4 {a well-formed table is read by column name} {
    set table [wave::read [file join $cases small.dat]]
    wave::column $table v(outn)
} {1.70 1.71 1.72}

test column-1 {a missing column fails} -body {
    wave::column [dict create time {0 1}] v(clk)
} -returnCodes error -match glob -result {*has no column v(clk)*}

test pattern-1 {an ideal DAC has no error} {
    set result [measure::pattern $ideal_run]
    format %.3f [dict get $result max_error_lsb]
} 0.000

test pattern-2 {a 10% gain error shows against the ideal line, not the fit} {
    set result [measure::pattern [synthetic gain 0.9]]
    list [expr {[dict get $result max_error_lsb] > 12.0}] [format %.3f [dict get $result fit_error_lsb]] [format %.1f [dict get $result gain_error_pct]]
} {1 0.000 -10.0}

test pattern-3 {a data-half offset of 2 LSB shows} {
    set result [measure::pattern [synthetic offset_lsb 2.0]]
    list [format %.3f [dict get $result max_error_lsb]] [format %.3f [dict get $result offset_lsb]]
} {2.000 2.000}

test pattern-4 {swapped outputs give a full-scale error} {
    set result [measure::pattern [synthetic swap 1]]
    expr {[dict get $result max_error_lsb] > 250}
} 1

test pattern-5 {power is energy over time in mW} {
    set result [measure::pattern [synthetic power 0.012]]
    format %.2f [dict get $result power_mw]
} 12.00

test pattern-6 {a run whose calibration never ends fails} -body {
    measure::pattern [synthetic done_edge 400]
} -returnCodes error -match glob -result {CAL_DONE never rises}

test calibration-1 {cycles from reset release to CAL_DONE} {
    dict get [measure::calibration $ideal_run] cycles
} 75

test calibration-2 {offsets before and after, with their signs} {
    set result [measure::calibration [synthetic zero_lsb 1.2 zero_after_lsb -0.3]]
    list [format %.3f [dict get $result offset_before_lsb]] [format %.3f [dict get $result offset_before_signed_lsb]] \
        [format %.3f [dict get $result offset_after_lsb]] [format %.3f [dict get $result offset_after_signed_lsb]]
} {1.200 1.200 0.300 -0.300}

test calibration-3 {a large negative offset after calibration is reported by its size} {
    set result [measure::calibration [synthetic zero_after_lsb -1.4]]
    format %.3f [dict get $result offset_after_lsb]
} 1.400

test calibration-4 {the offset sign follows v_od} {
    set result [measure::calibration [synthetic zero_lsb 0.8 swap 1]]
    format %.3f [dict get $result offset_before_signed_lsb]
} -0.800

test calibration-5 {trim code with the sign bit low counts down} {
    list [dict get [measure::calibration [synthetic trim 5 cycles 90]] trim_code] [dict get [measure::calibration [synthetic trim 21 cycles 90]] trim_code]
} {-5.0 5.0}

test calibration-10 {the half-step cell adds half a step in the sign's direction} {
    list [dict get [measure::calibration [synthetic trim 5 half 1 cycles 90]] trim_code] [dict get [measure::calibration [synthetic trim 21 half 1 cycles 90]] trim_code]
} {-5.5 5.5}

test calibration-12 {code zero prints without a sign, whichever the sign bit} {
    list [dict get [measure::calibration [synthetic trim 0 cycles 90]] trim_code] [dict get [measure::calibration [synthetic trim 16 cycles 90]] trim_code]
} {0.0 0.0}

test calibration-11 {a run without the half-step cell's record fails} -body {
    measure::calibration [dict remove [synthetic cycles 90] v(xdut.trim_half)]
} -returnCodes error -match glob -result {*no column v(xdut.trim_half)*}

test calibration-6 {the offset before calibration comes from the zero halves at the end of offset storage} {
    set result [measure::calibration [synthetic zero_lsb 1.2 zero_search_lsb 0.4 storage_edge 10]]
    format %.3f [dict get $result offset_before_signed_lsb]
} {1.200}

test calibration-7 {a run without the AUTOZERO record fails} -body {
    measure::calibration [synthetic autozero 0]
} -returnCodes error -match glob -result {*v(xdut.autozero)*}

test calibration-8 {offset storage too short to read five zero halves fails} -body {
    measure::calibration [synthetic storage_cycles 3]
} -returnCodes error -match glob -result {*less than five cycles*}

test calibration-9 {offset storage that never ends fails} -body {
    measure::calibration [synthetic storage_cycles 500]
} -returnCodes error -match glob -result {*never ends*}

test figures-1 {figure lines are read with their values and signs, trailing text dropped} {
    set found [figures::read [file join $cases run_figures.log]]
    list [dict get $found delay_ns] [dict get $found duty_error_pct] [dict get $found hold_open] [dict get $found power_idle_mw]
} {1.523000e-01 -1.2 1.13e-10 3.3e-1}

test figures-2 {a figure whose value is not a number is left out} {
    dict exists [figures::read [file join $cases run_figures.log]] power_mw
} 0

test figures-3 {a missing log fails} -body {
    figures::read [file join $cases no_such.log]
} -returnCodes error -match glob -result {no run log*}

test recalibration-1 {a held code adds its steps, measured in the same run, to the untrimmed offset} {
    format %.4f [recalibration::held 0.40 -0.05 -3 -4 0.125]
} {-0.2000}

test recalibration-2 {a run that kept code 0 takes the fallback step} {
    format %.4f [recalibration::held -0.03 -0.03 0 2 0.13]
} {0.2300}

test recalibration-3 {a step that moves the offset down with the code fails} -body {
    recalibration::held 0.4 0.6 -2 -2 0.125
} -returnCodes error -match glob -result {*does not move*}

test recalibration-4 {a garbled value fails} -body {
    recalibration::held 0.4 x -2 -2 0.125
} -returnCodes error -match glob -result {*not a number*}

test recalibration-5 {the step is found where the worst offset crosses the limit} {
    format %.1f [recalibration::temperature_step {-40 27 125} {0.05 0.30 0.70} 0.5]
} {116.0}

test recalibration-6 {an offset within the limit everywhere gives the whole range} {
    recalibration::temperature_step {-40 27 125} {0.05 0.10 0.20} 0.5
} {165}

test recalibration-7 {a limit crossed already in the first interval is found there} {
    format %.1f [recalibration::temperature_step {-40 27 125} {0.10 0.90 0.30} 0.5]
} {33.5}

test recalibration-8 {a missing run log fails} -body {
    recalibration::run_figures [file join $cases no_such_run]
} -returnCodes error -match glob -result {no run log*}

test settling-1 {a step 0.3 ns after the edge settles after that delay plus tau times ln of its size in LSB} {
    set tau 100e-12
    set result [measure::settling [synthetic tau $tau code_of alternate cycles 12 step 2e-12]]
    set expected [expr {(0.3e-9 + $tau * log(100e-3 / [dac::lsb])) * 1e9}]
    expr {abs([dict get $result settle_ns] - $expected) < 0.01}
} 1

test settling-2 {the slower direction is the worst, whichever it is} {
    set slow_fall [measure::settling [synthetic tau 100e-12 tau_fall 200e-12 code_of alternate cycles 12 step 2e-12]]
    set slow_rise [measure::settling [synthetic tau 200e-12 tau_fall 100e-12 code_of alternate cycles 12 step 2e-12]]
    list [expr {[dict get $slow_fall settle_ns] == [dict get $slow_fall settle_fall_ns]}] \
        [expr {[dict get $slow_rise settle_ns] == [dict get $slow_rise settle_rise_ns]}] \
        [expr {[dict get $slow_fall settle_ns] > [dict get $slow_fall settle_rise_ns] + 0.3}]
} {1 1 1}

test settling-3 {a run with no full-scale step fails} -body {
    measure::settling [synthetic gain 0.0 code_of alternate cycles 12]
} -returnCodes error -match glob -result {*no full-scale step*}

# Segment values in volts for given unit errors
proc segments {errors} {
    set lsb [dac::lsb]
    set zero [expr {-127.5 * $lsb}]
    set values {}
    foreach weight [dac::weights] error $errors {
        lappend values [expr {$zero + 2.0 * $lsb * ($weight + $error) / 2.0}]
    }
    return [list $zero $values]
}

test linearity-1 {ideal segments give no INL or DNL} {
    lassign [segments [lrepeat 19 0.0]] zero values
    set result [measure::linearity $zero $values [expr {$zero + 255 * [dac::lsb]}]]
    list [format %.3f [dict get $result inl_lsb]] [format %.3f [dict get $result dnl_lsb]] [format %.3f [expr {abs([dict get $result superposition_lsb])}]]
} {0.000 0.000 0.000}

test linearity-2 {a binary MSB one LSB low gives a DNL near +1 at the 15-to-16 step} {
    lassign [segments [concat [lrepeat 15 0.0] {0.0 0.0 0.0 -1.0}]] zero values
    set result [measure::linearity $zero $values [expr {$zero + 254 * [dac::lsb]}]]
    format %.2f [dict get $result dnl_lsb]
} 1.01

test linearity-3 {the first unary cell high or low gives the same INL size} {
    lassign [segments [concat {0.8} [lrepeat 18 0.0]]] zero high
    lassign [segments [concat {-0.8} [lrepeat 18 0.0]]] zero low
    set up [measure::linearity $zero $high [expr {$zero + 255.8 * [dac::lsb]}]]
    set down [measure::linearity $zero $low [expr {$zero + 254.2 * [dac::lsb]}]]
    expr {abs([dict get $up inl_lsb] - [dict get $down inl_lsb]) < 0.01 && [dict get $up inl_lsb] > 0.7}
} 1

test linearity-4 {a missing segment fails} -body {
    lassign [segments [lrepeat 19 0.0]] zero values
    measure::linearity $zero [lrange $values 0 17] 0.1
} -returnCodes error -match glob -result {expected 19 segment values*}

test linearity-5 {swapped outputs fail} -body {
    lassign [segments [lrepeat 19 0.0]] zero values
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    measure::linearity [expr {-$zero}] $negated [expr {$zero}]
} -returnCodes error -match glob -result {code 255 is not above code 0}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
# Build a sensor record: clock steps every 5 ns (crossing half a sample early), firings after some edges, a series-switch gate that
# ramps up after every edge, and a pin step after every edge at a settable delay
proc sensor_edges {args} {
    array set option {
        firings {10e-9 20e-9} moves {15e-9 150e-12 25e-9 150e-12} default_move 400e-12
        vth_p -0.8 vth_n -0.6 gate_rise 20e-12 gate_ramp 100e-12 tracking 1 step 5e-12
    }
    array set option $args
    set table [dict create time {} v(clk) {} v(outp) {} v(outn) {} v(xsensor.latch_clock) {} v(xsensor.gate_series) {} \
        v(xsensor.middle_p) {} v(xsensor.middle_n) {} v(xsensor.hold_p) {} v(xsensor.hold_n) {} \
        @m.xsensor.xmholdp.msky130_fd_pr__pfet_01v8\[vth\] {} @m.xsensor.xmholdn.msky130_fd_pr__pfet_01v8\[vth\] {}]
    set period 5e-9
    set points [expr {int(30e-9 / $option(step))}]
    for {set index 0} {$index <= $points} {incr index} {
        set time [expr {$index * $option(step)}]
        set cycle [expr {int(floor($time / $period))}]
        set edge [expr {$cycle * $period}]
        set phase [expr {$time - $edge}]
        set clock [expr {$phase < 2.5e-9 && $cycle >= 1 ? 1.8 : 0.0}]
        set latch 0.0
        foreach firing $option(firings) {
            if {$time >= $firing + 0.3e-9 && $time < $firing + 2.0e-9} {
                set latch 1.8
            }
        }
        set gate [expr {$option(tracking) || $cycle < 1 ? 0.0 : 1.8}]
        if {$cycle >= 1 && $phase < 2.5e-9} {
            set gate [expr {1.8 * min(1.0, max(0.0, ($phase - $option(gate_rise)) / $option(gate_ramp)))}]
            if {!$option(tracking)} {
                set gate 1.8
            }
        }
        set delay $option(default_move)
        foreach {when value} $option(moves) {
            if {abs($edge - $when) < 1e-12} {
                set delay $value
            }
        }
        set vod 0.0
        if {$cycle >= 1 && $phase < 2.5e-9} {
            set vod [expr {1e-3 * min(1.0, max(0.0, ($phase - $delay) / 100e-12))}]
        }
        dict lappend table time $time
        dict lappend table v(clk) $clock
        dict lappend table v(outp) [expr {1.7 - $vod / 2.0}]
        dict lappend table v(outn) [expr {1.7 + $vod / 2.0}]
        dict lappend table v(xsensor.latch_clock) $latch
        dict lappend table v(xsensor.gate_series) $gate
        foreach node {middle_p middle_n hold_p hold_n} {
            dict lappend table v(xsensor.$node) 1.7
        }
        dict lappend table @m.xsensor.xmholdp.msky130_fd_pr__pfet_01v8\[vth\] $option(vth_p)
        dict lappend table @m.xsensor.xmholdn.msky130_fd_pr__pfet_01v8\[vth\] $option(vth_n)
    }
    return $table
}

test hold-margin-1 {cut-off where the gate passes the source less the threshold, movement at 10 uV} {
    set result [measure::hold_margin [sensor_edges]]
    list [format %.1f [dict get $result hold_cutoff_ps]] [format %.1f [dict get $result pin_move_ps]] \
        [format %.1f [dict get $result hold_margin_p_ps]] [format %.1f [dict get $result hold_margin_n_ps]] \
        [format %.1f [dict get $result hold_margin_ps]]
} {83.6 153.5 81.0 69.9 69.9}

test hold-margin-2 {the switches' thresholds swapped swap their margins} {
    set result [measure::hold_margin [sensor_edges vth_p -0.6 vth_n -0.8]]
    list [format %.1f [dict get $result hold_margin_p_ps]] [format %.1f [dict get $result hold_margin_n_ps]]
} {69.9 81.0}

test hold-margin-3 {the earlier pin movement of two trials sets the margin, in either order} {
    set first [measure::hold_margin [sensor_edges moves {15e-9 130e-12 25e-9 150e-12}]]
    set second [measure::hold_margin [sensor_edges moves {15e-9 150e-12 25e-9 130e-12}]]
    list [format %.1f [dict get $first hold_margin_ps]] [format %.1f [dict get $second hold_margin_ps]] \
        [format %.1f [dict get $first pin_move_ps]]
} {49.9 49.9 133.5}

test hold-margin-4 {movement at the firing edge itself does not count, only at the edge after it} {
    set result [measure::hold_margin [sensor_edges moves {10e-9 20e-12 20e-9 20e-12 15e-9 150e-12 25e-9 150e-12}]]
    format %.1f [dict get $result hold_margin_ps]
} 69.9

test hold-margin-5 {a hold that never tracks fails} -body {
    measure::hold_margin [sensor_edges tracking 0]
} -returnCodes error -match glob -result {*not conducting*}

test hold-margin-6 {a run where the StrongARM never fires fails} -body {
    measure::hold_margin [sensor_edges firings {}]
} -returnCodes error -match glob -result {*never fires*}

test hold-margin-7 {a record without a switch threshold fails} -body {
    measure::hold_margin [dict remove [sensor_edges] @m.xsensor.xmholdn.msky130_fd_pr__pfet_01v8\[vth\]]
} -returnCodes error -match glob -result {*no column*}

test hold-margin-8 {pins that never move fail} -body {
    measure::hold_margin [sensor_edges default_move 3e-9 moves {}]
} -returnCodes error -match glob -result {*pin movement does not happen*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
