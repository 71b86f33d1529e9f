# Figure extraction

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] dac.tcl]

namespace eval measure {}

# Differential output v_od = V(OUTN) - V(OUTP)
proc measure::vod {table} {
    set result {}
    foreach p [wave::column $table v(outp)] n [wave::column $table v(outn)] {
        lappend result [expr {$n - $p}]
    }
    return $result
}

# Logic threshold, half the digital supply
proc measure::threshold {table} {
    set supply [lindex [wave::column $table v(dvdd)] end]
    if {$supply < 1.0 || $supply > 2.5} {
        error "digital supply of $supply V is out of range"
    }
    return [expr {$supply / 2.0}]
}

# First rising crossing, failing where the signal never rises
proc measure::first_rise {times values level what} {
    set found [wave::crossings $times $values $level rise]
    if {[llength $found] == 0} {
        error "$what never rises"
    }
    return [lindex $found 0]
}

# Index of the first edge after a time
proc measure::edge_after {edges when} {
    set index 0
    foreach edge $edges {
        if {$edge > $when} {
            return $index
        }
        incr index
    }
    error "no clock edge after [format %.3g $when] s"
}

# Mean power over whole cycles from a cumulative energy column
proc measure::power {times energy from to} {
    set start [wave::at $times $energy $from]
    set stop [wave::at $times $energy $to]
    return [expr {($stop - $start) / ($to - $from)}]
}

# Pattern: every data-half sample against the ideal line, and power
proc measure::pattern {table {sample_delay 2.0e-9}} {
    set times [wave::column $table time]
    set clock [wave::column $table v(clk)]
    set level [measure::threshold $table]
    set lsb [dac::lsb]
    set vod [measure::vod $table]
    set edges [wave::crossings $times $clock $level rise]
    set reset [measure::first_rise $times [wave::column $table v(rst_n)] $level RST_N]
    set done [measure::first_rise $times [wave::column $table v(cal_done)] $level CAL_DONE]

    # Take 64 data halves, starting one cycle after calibration
    set first [expr {[measure::edge_after $edges $done] + 1}]
    set last [expr {$first + $dac::pattern_length - 1}]
    if {$last + 1 >= [llength $edges]} {
        error "the run ends before 64 data halves after CAL_DONE"
    }
    set codes {}
    set samples {}
    for {set edge $first} {$edge <= $last} {incr edge} {
        lappend codes [dac::pattern_code $edge]
        lappend samples [wave::at $times $vod [expr {[lindex $edges $edge] + $sample_delay}]]
    }

    # Compare with the ideal line
    set errors {}
    foreach code $codes sample $samples {
        lappend errors [expr {($sample - [dac::ideal $code]) / $lsb}]
    }

    # Fit gain and offset as a diagnostic
    set count [llength $codes]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach code $codes sample $samples {
        set x [expr {($code - 127.5) * $lsb}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $sample}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $sample}]
    }
    set gain [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    set residuals {}
    foreach code $codes sample $samples {
        lappend residuals [expr {($sample - $gain * ($code - 127.5) * $lsb - $offset) / $lsb}]
    }

    # Average power over the calibration and the pattern windows
    set energy [wave::column $table energy]
    set cal_from [lindex $edges [measure::edge_after $edges $reset]]
    set cal_to [lindex $edges [expr {[measure::edge_after $edges $done] - 1}]]
    set power_cal [measure::power $times $energy $cal_from $cal_to]
    set power_pattern [measure::power $times $energy [lindex $edges $first] [lindex $edges [expr {$last + 1}]]]

    return [dict create \
        max_error_lsb [expr {abs([wave::worst $errors])}] \
        worst_error_signed_lsb [wave::worst $errors] \
        fit_error_lsb [expr {abs([wave::worst $residuals])}] \
        gain_error_pct [expr {100.0 * ($gain - 1.0)}] \
        offset_lsb [expr {$offset / $lsb}] \
        power_cal_mw [expr {1e3 * $power_cal}] \
        power_pattern_mw [expr {1e3 * $power_pattern}] \
        power_mw [expr {1e3 * max($power_cal, $power_pattern)}]]
}

# Zero-half offset, averaged over the last nanosecond of five zero halves ending at the given edges
proc measure::zero_offset {times vod edges indices} {
    set sum 0.0
    foreach index $indices {
        if {$index < 0 || $index >= [llength $edges]} {
            error "zero half ending at edge $index is not in the run"
        }
        set end [lindex $edges $index]
        set sum [expr {$sum + [wave::mean $times $vod [expr {$end - 1.0e-9}] $end]}]
    }
    return [expr {$sum / [llength $indices] / [dac::lsb]}]
}

# Calibration: cycles to CAL_DONE and the zero-half offset before and after
proc measure::calibration {table} {
    set times [wave::column $table time]
    set level [measure::threshold $table]
    set vod [measure::vod $table]
    set edges [wave::crossings $times [wave::column $table v(clk)] $level rise]
    set reset [measure::first_rise $times [wave::column $table v(rst_n)] $level RST_N]
    set done [measure::first_rise $times [wave::column $table v(cal_done)] $level CAL_DONE]
    set autozero [wave::column $table v(xdut.autozero)]
    set storage [measure::first_rise $times $autozero $level AUTOZERO]
    set storage_end {}
    foreach fall [wave::crossings $times $autozero $level fall] {
        if {$fall > $storage} {
            set storage_end $fall
            break
        }
    }
    if {$storage_end eq ""} {
        error "offset storage never ends"
    }

    # Count rising edges from reset release to CAL_DONE
    set first [measure::edge_after $edges $reset]
    set after_done [measure::edge_after $edges $done]
    set cycles [expr {$after_done - $first}]

    # The last five zero halves of offset storage, where the trim code is still zero and the
    # bias has settled, and five after the search ends
    set start [expr {[measure::edge_after $edges $storage_end] - 1}]
    if {$start - 4 <= [measure::edge_after $edges $storage]} {
        error "offset storage lasts less than five cycles"
    }
    set before [measure::zero_offset $times $vod $edges [list [expr {$start - 4}] [expr {$start - 3}] [expr {$start - 2}] [expr {$start - 1}] $start]]
    set after [measure::zero_offset $times $vod $edges [list [expr {$after_done + 1}] [expr {$after_done + 2}] [expr {$after_done + 3}] [expr {$after_done + 4}] [expr {$after_done + 5}]]]

    # Final trim code in trim steps, signed as its step on v_od, the half-step cell counting one half
    set magnitude 0.0
    for {set bit 0} {$bit < 4} {incr bit} {
        if {[lindex [wave::column $table v(xdut.trim$bit)] end] > $level} {
            set magnitude [expr {$magnitude + (1 << $bit)}]
        }
    }
    if {[lindex [wave::column $table v(xdut.trim_half)] end] > $level} {
        set magnitude [expr {$magnitude + 0.5}]
    }
    set sign [expr {[lindex [wave::column $table v(xdut.trim4)] end] > $level ? 1 : -1}]

    return [dict create \
        cycles $cycles \
        trim_code [expr {$magnitude == 0.0 ? 0.0 : $sign * $magnitude}] \
        offset_before_lsb [expr {abs($before)}] \
        offset_before_signed_lsb $before \
        offset_after_lsb [expr {abs($after)}] \
        offset_after_signed_lsb $after]
}

# Settling: last excursion beyond one LSB of each full-scale data half
proc measure::settling {table} {
    set times [wave::column $table time]
    set level [measure::threshold $table]
    set vod [measure::vod $table]
    set lsb [dac::lsb]
    set edges [wave::crossings $times [wave::column $table v(clk)] $level rise]
    set rise {}
    set fall {}
    foreach edge [lrange $edges 1 end-1] {
        set final [wave::mean $times $vod [expr {$edge + 2.2e-9}] [expr {$edge + 2.45e-9}]]
        if {abs($final) < 0.5 * [dac::ideal 255]} {
            continue
        }
        set last $edge
        foreach time $times value $vod {
            if {$time <= $edge} {
                continue
            }
            if {$time > $edge + 2.45e-9} {
                break
            }
            if {abs($value - $final) > $lsb} {
                set last $time
            }
        }
        if {$final > 0} {
            lappend rise [expr {($last - $edge) * 1e9}]
        } else {
            lappend fall [expr {($last - $edge) * 1e9}]
        }
    }
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "the run has no full-scale step in one direction"
    }
    set worst_rise [tcl::mathfunc::max {*}$rise]
    set worst_fall [tcl::mathfunc::max {*}$fall]
    return [dict create settle_ns [expr {max($worst_rise, $worst_fall)}] \
        settle_rise_ns $worst_rise settle_fall_ns $worst_fall]
}

# Linearity from 19 segments each on alone, code 0 and code 255
proc measure::linearity {zero segments full} {
    lassign [measure::linearity_curves $zero $segments] outputs inl dnl step
    return [dict create \
        inl_lsb [expr {abs([wave::worst $inl])}] \
        dnl_lsb [expr {abs([wave::worst $dnl])}] \
        superposition_lsb [expr {([lindex $outputs 255] - $full) / $step}] \
        full_scale_mv [expr {1e3 * ($full - $zero)}] \
        step_error_pct [expr {100.0 * ($step / [dac::lsb] - 1.0)}]]
}

# Every code's output by superposition, with its INL and DNL against the endpoint line
proc measure::linearity_curves {zero segments} {
    if {[llength $segments] != 19} {
        error "expected 19 segment values, got [llength $segments]"
    }
    set weights {}
    foreach value $segments {
        lappend weights [expr {$value - $zero}]
    }

    # Superpose every code
    set outputs {}
    for {set code 0} {$code < 256} {incr code} {
        set sum $zero
        foreach bit [dac::bits $code] weight $weights {
            if {$bit} {
                set sum [expr {$sum + $weight}]
            }
        }
        lappend outputs $sum
    }

    # Endpoint line
    set step [expr {([lindex $outputs 255] - [lindex $outputs 0]) / 255.0}]
    if {$step <= 0} {
        error "code 255 is not above code 0"
    }
    set inl {}
    set dnl {}
    for {set code 0} {$code < 256} {incr code} {
        lappend inl [expr {([lindex $outputs $code] - [lindex $outputs 0]) / $step - $code}]
        if {$code > 0} {
            lappend dnl [expr {([lindex $outputs $code] - [lindex $outputs [expr {$code - 1}]]) / $step - 1.0}]
        }
    }
    return [list $outputs $inl $dnl $step]
}

# Print a result dictionary as figures
proc measure::report {result} {
    foreach {name value} $result {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            wave::figure $name $value
        }
    }
}

# Table of the current run
proc measure::run_table {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [wave::read [file join $::env(SIGNOFF_DIR) $name]]
}

# First rising zero crossing of a signal inside a window, interpolated
proc measure::first_rise_between {times values from to what} {
    set start [wave::index_at $times $from]
    set stop [expr {[wave::index_at $times $to] + 1}]
    set found [wave::crossings [lrange $times $start $stop] [lrange $values $start $stop] 0.0 rise]
    if {[llength $found] == 0} {
        error "$what does not happen between [format %.4g $from] and [format %.4g $to] s"
    }
    return [lindex $found 0]
}

# Hold margin: time from each hold switch's cut-off at a firing edge to the first movement of the
# pins at the edge one period later. The hold is cleared there, with its select switches open, so
# the pins move only with the DAC's own data half and not with the sensor's switching.
proc measure::hold_margin {table {threshold 10e-6}} {
    set times [wave::column $table time]
    set clock [wave::column $table v(clk)]
    set gate [wave::column $table v(xsensor.gate_series)]
    set vod [measure::vod $table]
    set clock_level [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    if {[tcl::mathfunc::max {*}$clock] - [tcl::mathfunc::min {*}$clock] < 1.0} {
        error "the clock does not swing"
    }
    set edges [wave::crossings $times $clock $clock_level rise]
    if {[llength $edges] < 2} {
        error "the run has fewer than two clock edges"
    }
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    set latch [wave::column $table v(xsensor.latch_clock)]
    set latch_level [expr {([tcl::mathfunc::max {*}$latch] + [tcl::mathfunc::min {*}$latch]) / 2.0}]
    set firings [wave::crossings $times $latch $latch_level rise]
    if {[llength $firings] == 0} {
        error "the StrongARM never fires"
    }

    # Headroom of each switch: gate voltage against its higher terminal less its threshold
    foreach side {p n} {
        set headroom($side) {}
        foreach g $gate middle [wave::column $table v(xsensor.middle_$side)] hold [wave::column $table v(xsensor.hold_$side)] \
            threshold_voltage [wave::column $table @m.xsensor.xmhold${side}.msky130_fd_pr__pfet_01v8\[vth\]] {
            lappend headroom($side) [expr {$g - (max($middle, $hold) - abs($threshold_voltage))}]
        }
    }

    set cutoff_worst -1.0
    set move_first 1.0
    set margin_p 1.0
    set margin_n 1.0
    foreach firing $firings {
        set fire_edge [lindex $edges [expr {[measure::edge_after $edges $firing] - 1}]]
        if {$fire_edge eq "" || $firing - $fire_edge > 0.5 * $period} {
            error "no clock edge just before the firing at [format %.4g $firing] s"
        }
        set read_edge [expr {$fire_edge + $period}]
        if {$read_edge + 0.5e-9 > [lindex $times end]} {
            error "the run ends before the edge after the firing at [format %.4g $firing] s"
        }

        # Cut-off of each series switch after the firing edge, which must be tracking before it
        foreach side {p n} {
            set before [wave::at $times $headroom($side) [expr {$fire_edge - 0.2e-9}]]
            if {$before >= 0.0} {
                error "hold switch $side is not conducting before the edge at [format %.4g $fire_edge] s"
            }
            set cut($side) [expr {[measure::first_rise_between $times $headroom($side) [expr {$fire_edge - 0.2e-9}] [expr {$fire_edge + 1.0e-9}] "cut-off of hold switch $side"] - $fire_edge}]
        }

        # First movement of v_od beyond the threshold after the read edge
        set reference [wave::mean $times $vod [expr {$read_edge - 0.2e-9}] $read_edge]
        set excursion {}
        foreach value $vod {
            lappend excursion [expr {abs($value - $reference) - $threshold}]
        }
        set move [expr {[measure::first_rise_between $times $excursion $read_edge [expr {$read_edge + 1.0e-9}] "pin movement"] - $read_edge}]

        set cutoff_worst [expr {max($cutoff_worst, $cut(p), $cut(n))}]
        set move_first [expr {min($move_first, $move)}]
        set margin_p [expr {min($margin_p, $move - $cut(p))}]
        set margin_n [expr {min($margin_n, $move - $cut(n))}]
    }
    return [dict create \
        hold_cutoff_ps [expr {1e12 * $cutoff_worst}] \
        pin_move_ps [expr {1e12 * $move_first}] \
        hold_margin_p_ps [expr {1e12 * $margin_p}] \
        hold_margin_n_ps [expr {1e12 * $margin_n}] \
        hold_margin_ps [expr {1e12 * min($margin_p, $margin_n)}]]
}
