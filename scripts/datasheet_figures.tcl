# Datasheet plots from a sign-off run

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval datasheet {
    variable tones {23 101 199 293 389 487}
    variable spectrum_tone 101
    variable sample_rate_mhz 200.0
}

# Model runs of a spec folder, each with its figures
proc datasheet::model_runs {folder} {
    set runs {}
    foreach log [lsort [glob -nocomplain -directory [file join $folder model] */command.log]] {
        set found [figures::read $log]
        if {![dict exists $found sfdr_nyquist1_dbc] || ![dict exists $found sfdr_nyquist2_dbc]} {
            error "$log has no SFDR figures"
        }
        dict set runs [file tail [file dirname $log]] $found
    }
    if {[dict size $runs] == 0} {
        error "no model runs under $folder"
    }
    return $runs
}

# Run with the least margin on either zone's limit
proc datasheet::worst_run {runs} {
    set worst ""
    foreach {name found} $runs {
        set margin [expr {min([dict get $found sfdr_nyquist1_dbc] - 48.0, [dict get $found sfdr_nyquist2_dbc] - 42.0)}]
        if {$worst eq "" || $margin < $worst_margin} {
            set worst $name
            set worst_margin $margin
        }
    }
    return $worst
}

# SFDR of each tone in both zones, against the output frequency in MHz
proc datasheet::sfdr_table {found} {
    variable tones
    variable sample_rate_mhz
    set rows {}
    foreach tone $tones {
        foreach zone {1 2} {
            set name tone${tone}_sfdr_nyquist${zone}_dbc
            if {![dict exists $found $name]} {
                error "the model run has no $name"
            }
        }
        set frequency [expr {$tone * $sample_rate_mhz / 1024.0}]
        lappend rows [list $frequency [dict get $found tone${tone}_sfdr_nyquist1_dbc] \
            [expr {$sample_rate_mhz - $frequency}] [dict get $found tone${tone}_sfdr_nyquist2_dbc]]
    }
    return $rows
}

# Amplitude spectrum up to fs in dB against the carrier
proc datasheet::spectrum_table {record} {
    variable sample_rate_mhz
    set amplitudes [spectrum::amplitudes [spectrum::read_record $record 32768]]
    set carrier 0.0
    foreach value [lrange $amplitudes 1 512] {
        set carrier [expr {max($carrier, $value)}]
    }
    set rows {}
    for {set bin 0} {$bin <= 1024} {incr bin} {
        set level [expr {max([lindex $amplitudes $bin] / $carrier, 1e-6)}]
        lappend rows [list [expr {$bin * $sample_rate_mhz / 1024.0}] [expr {20.0 * log10($level)}]]
    }
    return $rows
}

# DC, the spur at fs and the worst spur of each zone, each as its name, frequency in MHz and
# level in dBc
proc datasheet::spectrum_marks {amplitudes} {
    variable sample_rate_mhz
    set cycles 1024
    set zones [spectrum::zones $amplitudes $cycles]
    set carrier [lindex $amplitudes [dict get $zones nyquist1_carrier_bin]]
    set marks {}
    foreach {name bin} [list DC 0 fs $cycles "worst spur to fs/2" [dict get $zones nyquist1_spur_bin] \
            "worst spur above fs/2" [dict get $zones nyquist2_spur_bin]] {
        set level [expr {20.0 * log10(max([lindex $amplitudes $bin] / $carrier, 1e-6))}]
        lappend marks [list $name [expr {$bin * $sample_rate_mhz / $cycles}] $level]
    }
    return $marks
}

# INL and DNL of every code from one linearity run
proc datasheet::linearity_table {table_path} {
    set vod [measure::vod [wave::read $table_path]]
    if {[llength $vod] != 21} {
        error "$table_path has [llength $vod] rows, expected 21"
    }
    lassign [measure::linearity_curves [lindex $vod 19] [lrange $vod 0 18]] outputs inl dnl
    set rows {}
    for {set code 0} {$code < 256} {incr code} {
        lappend rows [list $code [lindex $inl $code] [expr {$code == 0 ? 0.0 : [lindex $dnl [expr {$code - 1}]]}]]
    }
    return $rows
}

proc datasheet::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw one PNG: its file, title, axis labels and ranges, then the plot commands
proc datasheet::plot {png title xlabel ylabel xrange yrange commands} {
    set lines [list \
        "set terminal pngcairo size 640,400 font ',10' noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set xrange \[$xrange\]" \
        "set grid"]
    if {$yrange ne ""} {
        lappend lines "set yrange \[$yrange\]"
    }
    set status [catch {exec gnuplot << [join [concat $lines $commands] \n]} message]
    if {$status} {
        error "gnuplot failed: $message"
    }
}

proc datasheet::main {spec output work} {
    variable spectrum_tone
    file mkdir $work $output

    # Pick the model run with the least margin, then plot its tones
    set runs [datasheet::model_runs $spec]
    set worst [datasheet::worst_run $runs]
    puts "worst model run: $worst"
    set sfdr [file join $work sfdr.dat]
    datasheet::write_rows $sfdr [datasheet::sfdr_table [dict get $runs $worst]]
    datasheet::plot [file join $output sfdr_vs_frequency.png] "Model SFDR, $worst (signoff run, model bench)" \
        "output frequency (MHz)" "SFDR (dBc)" 0:200 30:80 [list \
        "set key bottom right" \
        "plot '$sfdr' using 1:2 with linespoints title 'first zone (carrier)', '$sfdr' using 3:4 with linespoints title 'second zone (image)', 48 with lines dashtype 2 title 'first-zone limit', 42 with lines dashtype 3 title 'second-zone limit'"]

    # Spectrum of one tone of the same run, with DC, fs and the worst spurs marked inside the frame
    set record [file join $spec model $worst tone_$spectrum_tone.dat]
    set spectrum [file join $work spectrum.dat]
    datasheet::write_rows $spectrum [datasheet::spectrum_table $record]
    set marks [datasheet::spectrum_marks [spectrum::amplitudes [spectrum::read_record $record 32768]]]
    set bottom -100
    set series {}
    set index 0
    foreach mark $marks {
        lassign $mark name frequency level
        set bottom [expr {min($bottom, 10 * floor($level / 10.0) - 10)}]
        set points [file join $work mark[incr index].dat]
        datasheet::write_rows $points [list [list $frequency $level]]
        lappend series [format "'%s' using 1:2 with points pointtype %d pointsize 1.5 title '%s %.1f dBc (%.1f MHz)'" \
            $points [expr {4 + 2 * $index}] $name $level $frequency]
    }
    datasheet::plot [file join $output tone_spectrum.png] \
        "Model spectrum, tone at [format %.1f [expr {$spectrum_tone * 200.0 / 1024}]] MHz, $worst" \
        "frequency (MHz)" "level (dBc)" -8:208 $bottom:5 [list \
        "set key at 100,-12 center top box opaque font ',9' samplen 1" \
        "plot '$spectrum' using 1:($bottom):(0):(\$2-($bottom)) with vectors nohead notitle, [join $series {, }]"]

    # INL and DNL of the first mismatch sample at tt
    set linearity [glob -nocomplain [file join $spec linearity tt_sample_1 linearity.dat]]
    if {$linearity eq ""} {
        error "no linearity run tt_sample_1 under $spec"
    }
    set curves [file join $work linearity.dat]
    datasheet::write_rows $curves [datasheet::linearity_table $linearity]
    datasheet::plot [file join $output inl_dnl.png] \
        "INL and DNL, transistors untrimmed, tt sample 1 (signoff run, linearity bench)" \
        "code" "error (LSB)" 0:255 "" [list \
        "plot '$curves' using 1:2 with lines title 'INL', '$curves' using 1:3 with steps title 'DNL'"]
    puts "plots written to $output"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_figures.tcl"} {
    lassign $argv spec output work
    if {$spec eq "" || $output eq "" || $work eq ""} {
        puts stderr "usage: tclsh scripts/datasheet_figures.tcl SPEC_FOLDER OUTPUT_FOLDER WORK_FOLDER"
        exit 1
    }
    datasheet::main $spec $output $work
}
