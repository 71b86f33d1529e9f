# Spectrum tests

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. scripts spectrum.tcl]

set cases [file join [file dirname [info script]] cases]
set run_folder [file join [file dirname [info script]] .. build spectrum]

# Sum tones given as bin, amplitude and phase, over a DC level
proc signal {count dc tones} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value $dc
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $index / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Compare with a relative tolerance
proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Find the largest amplitude outside the given bins
proc leakage {amplitudes bins} {
    set largest 0.0
    set bin 0
    foreach amplitude $amplitudes {
        if {$bin ni $bins && $amplitude > $largest} {
            set largest $amplitude
        }
        incr bin
    }
    return $largest
}

set half_pi [expr {acos(-1) / 2.0}]

puts "spectrum.test: transform and amplitudes"

test transform-1 {four points transform to their known bins} {
    lassign [spectrum::transform {1 2 3 4}] real imaginary
    set result {}
    foreach re $real im $imaginary {
        lappend result [format %.6f%+.6fi $re $im]
    }
    set result
} {10.000000+0.000000i -2.000000+2.000000i -2.000000+0.000000i -2.000000-2.000000i}

test transform-2 {a length that is not a power of two fails} -body {
    spectrum::transform {1 2 3 4 5 6}
} -returnCodes error -match glob -result {*6 is not a power of two*}

test transform-3 {a single value fails} -body {
    spectrum::transform {1}
} -returnCodes error -match glob -result {*1 is not a power of two*}

test amplitudes-1 {a sine of amplitude 3.7 at bin 5 reads 3.7 there and nothing elsewhere} {
    set amplitudes [spectrum::amplitudes [signal 64 0.0 [list 5 3.7 -$half_pi]]]
    list [llength $amplitudes] [near [lindex $amplitudes 5] 3.7] [expr {[leakage $amplitudes 5] < 1e-12}]
} {33 1 1}

test amplitudes-2 {a DC level reads its size at bin 0, not doubled} {
    set amplitudes [spectrum::amplitudes [signal 64 -0.8 [list 9 2.0 0.3]]]
    list [near [lindex $amplitudes 0] 0.8] [near [lindex $amplitudes 9] 2.0] [expr {[leakage $amplitudes {0 9}] < 1e-12}]
} {1 1 1}

test amplitudes-3 {a cosine, a sine and a tone of any phase give the same amplitude} {
    set cosine [lindex [spectrum::amplitudes [signal 128 0.0 {11 1.5 0.0}]] 11]
    set sine [lindex [spectrum::amplitudes [signal 128 0.0 [list 11 1.5 -$half_pi]]] 11]
    set other [lindex [spectrum::amplitudes [signal 128 0.0 {11 1.5 2.1}]] 11]
    list [near $cosine 1.5] [near $sine 1.5] [near $other 1.5]
} {1 1 1}

test amplitudes-4 {a cosine at N/2 reads its amplitude, not doubled} {
    set amplitudes [spectrum::amplitudes [signal 32 0.0 {16 0.6 0.0}]]
    near [lindex $amplitudes 16] 0.6
} 1

puts "spectrum.test: carrier and worst spur"

test sfdr-1 {a spur 40 dB below the carrier gives 40 dB} {
    set amplitudes [spectrum::amplitudes [signal 128 0.0 {7 1.0 0.4 20 0.01 1.1}]]
    set result [spectrum::sfdr $amplitudes 0 64]
    list [dict get $result carrier_bin] [dict get $result spur_bin] [format %.6f [dict get $result sfdr_db]] \
        [near [dict get $result carrier] 1.0] [near [dict get $result spur] 0.01]
} {7 20 40.000000 1 1}

test sfdr-2 {the carrier and the spur are told apart with the spur below or above the carrier} {
    set below [spectrum::sfdr [spectrum::amplitudes [signal 128 0.0 {30 0.5 0.0 3 0.02 0.0}]] 0 64]
    set above [spectrum::sfdr [spectrum::amplitudes [signal 128 0.0 {3 0.5 0.0 30 0.02 0.0}]] 0 64]
    list [dict get $below carrier_bin] [dict get $below spur_bin] [format %.6f [dict get $below sfdr_db]] \
        [dict get $above carrier_bin] [dict get $above spur_bin] [format %.6f [dict get $above sfdr_db]]
} {30 3 27.958800 3 30 27.958800}

test sfdr-3 {the larger of two spurs is the worst, in both orders of position} {
    set first [spectrum::sfdr [spectrum::amplitudes [signal 128 0.0 {12 1.0 0.0 10 0.02 0.0 30 0.005 0.0}]] 0 64]
    set second [spectrum::sfdr [spectrum::amplitudes [signal 128 0.0 {12 1.0 0.0 10 0.005 0.0 30 0.02 0.0}]] 0 64]
    list [dict get $first spur_bin] [format %.6f [dict get $first sfdr_db]] \
        [dict get $second spur_bin] [format %.6f [dict get $second sfdr_db]]
} {10 33.979400 30 33.979400}

test sfdr-4 {bins outside the range are ignored} {
    set result [spectrum::sfdr {0.0 5.0 1.0 0.1 0.2 3.0} 2 4]
    list [dict get $result carrier_bin] [dict get $result spur_bin] [format %.6f [dict get $result sfdr_db]]
} {2 4 13.979400}

test sfdr-5 {a range past the end of the spectrum fails} -body {
    spectrum::sfdr {0.0 1.0 0.1 0.2} 1 4
} -returnCodes error -match glob -result {*outside the spectrum*}

test sfdr-6 {a range below bin 0 fails} -body {
    spectrum::sfdr {0.0 1.0 0.1 0.2} -1 2
} -returnCodes error -match glob -result {*outside the spectrum*}

test sfdr-7 {a range of one bin fails} -body {
    spectrum::sfdr {0.0 1.0 0.1 0.2} 2 2
} -returnCodes error -match glob -result {*fewer than two bins*}

test sfdr-8 {a spectrum with no spur fails} -body {
    spectrum::sfdr {0.0 1.0 0.0 0.0} 0 3
} -returnCodes error -match glob -result {*no spur*}

puts "spectrum.test: Nyquist zones"

# Use 4 points a cycle so that fs (bin 1024) is not the last bin of the spectrum
set zone_points 4096

test zones-1 {a tone, its image and a spur at fs give the three figures} {
    set tones {101 2.0 0.2 923 1.0 1.3 1024 0.002 0.0 303 0.006 0.7 717 0.004 2.5}
    set result [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.0 $tones]] 1024]
    list [format %.6f [dict get $result sfdr_nyquist1_dbc]] [format %.6f [dict get $result sfdr_nyquist2_dbc]] \
        [format %.6f [dict get $result fs_spur_dbc]] \
        [dict get $result nyquist1_carrier_bin] [dict get $result nyquist1_spur_bin] \
        [dict get $result nyquist2_carrier_bin] [dict get $result nyquist2_spur_bin]
} {50.457575 47.958800 -60.000000 101 303 923 717}

test zones-2 {a spur just above fs/2 counts in the second zone only} {
    set tones {255 1.0 0.0 769 0.8 0.0 1024 0.001 0.0 513 0.05 0.0 300 0.001 0.0}
    set result [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.0 $tones]] 1024]
    list [dict get $result nyquist1_spur_bin] [format %.6f [dict get $result sfdr_nyquist1_dbc]] \
        [dict get $result nyquist2_spur_bin] [format %.6f [dict get $result sfdr_nyquist2_dbc]]
} {300 60.000000 513 24.082400}

test zones-3 {a spur at fs/2 counts in the first zone only} {
    set tones {255 1.0 0.0 769 0.8 0.0 1024 0.001 0.0 512 0.05 0.0 600 0.008 0.0}
    set result [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.0 $tones]] 1024]
    list [dict get $result nyquist1_spur_bin] [format %.6f [dict get $result sfdr_nyquist1_dbc]] \
        [dict get $result nyquist2_spur_bin] [format %.6f [dict get $result sfdr_nyquist2_dbc]]
} {512 26.020600 600 40.000000}

test zones-4 {a spur above fs/2 larger than the image fails} -body {
    set tones {101 1.0 0.0 923 0.3 0.0 1024 0.001 0.0 700 0.5 0.0}
    spectrum::zones [spectrum::amplitudes [signal $zone_points 0.0 $tones]] 1024
} -returnCodes error -match glob -result {*largest bin above fs/2 is 700, not the image*923*}

test zones-5 {a DC level larger than the tone is printed but sets no SFDR} {
    set result [spectrum::zones {5.0 1.0 0.1 0.8 0.02 0.1} 4]
    list [dict get $result nyquist1_carrier_bin] [dict get $result nyquist1_spur_bin] \
        [format %.6f [dict get $result sfdr_nyquist1_dbc]] [format %.6f [dict get $result dc_dbc]]
} {1 2 20.000000 13.979400}

test zones-6 {a spectrum that ends below fs fails} -body {
    spectrum::zones {0.1 1.0 0.1 0.2 0.5} 8
} -returnCodes error -match glob -result {*below fs at bin 8}

test zones-7 {an odd number of cycles fails} -body {
    spectrum::zones {0.1 1.0 0.1 0.2 0.5 0.1 0.1} 5
} -returnCodes error -match glob -result {*5 clock cycles*}

test zones-8 {a spur at fs of zero fails} -body {
    spectrum::zones {0.1 1.0 0.1 0.05 0.2 0.5 0.0} 6
} -returnCodes error -match glob -result {*spur at fs (bin 6) is zero}

puts "spectrum.test: DC left out of the first zone"

test dc-1 {a tone with a large DC term keeps the spur as its worst first-zone bin} {
    set tones {101 2.0 0.2 923 1.0 1.3 1024 0.002 0.0 303 0.006 0.7 717 0.004 2.5}
    set result [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.5 $tones]] 1024]
    list [dict get $result nyquist1_spur_bin] [format %.6f [dict get $result sfdr_nyquist1_dbc]] \
        [format %.6f [dict get $result dc_dbc]] [format %.6f [dict get $result fs_spur_dbc]]
} {303 50.457575 -12.041200 -60.000000}

test dc-2 {a negative DC term reads the same size} {
    set tones {101 2.0 0.2 923 1.0 1.3 1024 0.002 0.0 303 0.006 0.7}
    format %.6f [dict get [spectrum::zones [spectrum::amplitudes [signal $zone_points -0.5 $tones]] 1024] dc_dbc]
} {-12.041200}

test dc-3 {the larger of two first-zone spurs is the worst in both orders, with DC between them} {
    set first [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.01 {200 1.0 0.0 824 0.5 0.0 10 0.02 0.0 30 0.005 0.0 1024 0.001 0.0}]] 1024]
    set second [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.01 {200 1.0 0.0 824 0.5 0.0 10 0.005 0.0 30 0.02 0.0 1024 0.001 0.0}]] 1024]
    list [dict get $first nyquist1_spur_bin] [format %.6f [dict get $first sfdr_nyquist1_dbc]] \
        [dict get $second nyquist1_spur_bin] [format %.6f [dict get $second sfdr_nyquist1_dbc]]
} {10 33.979400 30 33.979400}

test dc-4 {a spur at bin 1, next to DC, counts in the first zone} {
    set result [spectrum::zones [spectrum::amplitudes [signal $zone_points 0.3 {200 1.0 0.0 824 0.5 0.0 1 0.01 0.0 1024 0.001 0.0}]] 1024]
    list [dict get $result nyquist1_spur_bin] [format %.6f [dict get $result sfdr_nyquist1_dbc]]
} {1 40.000000}

puts "spectrum.test: worst of several records"

# Build the zone figures of one record
proc figures {lower upper fs_spur dc} {
    dict create sfdr_nyquist1_dbc $lower sfdr_nyquist2_dbc $upper fs_spur_dbc $fs_spur dc_dbc $dc
}

test worst-1 {the smallest SFDR and the largest spur at fs and DC are kept with their records} {
    set result [spectrum::worst [list [figures 55.0 44.0 -70.0 -75.0] [figures 51.0 47.0 -62.0 -80.0] [figures 58.0 43.5 -66.0 -71.0]]]
    dict get $result
} {sfdr_nyquist1_dbc 51.0 sfdr_nyquist1_record 1 sfdr_nyquist2_dbc 43.5 sfdr_nyquist2_record 2 fs_spur_dbc -62.0 fs_spur_record 1 dc_dbc -71.0 dc_record 2}

test worst-2 {the same records in the other order} {
    set result [spectrum::worst [list [figures 58.0 43.5 -66.0 -71.0] [figures 51.0 47.0 -62.0 -80.0] [figures 55.0 44.0 -70.0 -75.0]]]
    dict get $result
} {sfdr_nyquist1_dbc 51.0 sfdr_nyquist1_record 1 sfdr_nyquist2_dbc 43.5 sfdr_nyquist2_record 0 fs_spur_dbc -62.0 fs_spur_record 1 dc_dbc -71.0 dc_record 0}

test worst-3 {the first record can be the worst} {
    set result [spectrum::worst [list [figures 40.0 30.0 -20.0 -30.0] [figures 51.0 47.0 -62.0 -60.0]]]
    list [dict get $result sfdr_nyquist1_record] [dict get $result sfdr_nyquist2_record] [dict get $result fs_spur_record] \
        [dict get $result dc_record]
} {0 0 0 0}

test worst-4 {no records fail} -body {
    spectrum::worst {}
} -returnCodes error -match glob -result {no records*}

test worst-5 {a record without a figure fails} -body {
    spectrum::worst [list [figures 55.0 44.0 -70.0 -75.0] [dict create sfdr_nyquist1_dbc 50.0 fs_spur_dbc -60.0 dc_dbc -70.0]]
} -returnCodes error -match glob -result {record 1 has no sfdr_nyquist2_dbc}

test worst-6 {a record without its DC level fails} -body {
    spectrum::worst [list [figures 55.0 44.0 -70.0 -75.0] [dict create sfdr_nyquist1_dbc 50.0 sfdr_nyquist2_dbc 45.0 fs_spur_dbc -60.0]]
} -returnCodes error -match glob -result {record 1 has no dc_dbc}

puts "spectrum.test: reading records"

test read-1 {a record is read as numbers} {
    spectrum::read_record [file join $cases record_eight.dat] 8
} {0.5 1.25 -0.75 0.002 0.0 -15.0 0.25 3.0}

test read-2 {a missing record fails} -body {
    spectrum::read_record [file join $cases no_such_record.dat] 8
} -returnCodes error -match glob -result {no record at *no_such_record.dat}

test read-3 {a word in a record fails with its line} -body {
    spectrum::read_record [file join $cases record_word.dat] 4
} -returnCodes error -match glob -result {*record_word.dat line 3: 'high' is not one number}

test read-4 {two numbers on a line fail} -body {
    spectrum::read_record [file join $cases record_two_numbers.dat] 4
} -returnCodes error -match glob -result {*record_two_numbers.dat line 2: '1.25 0.75' is not one number}

test read-5 {an empty line fails} -body {
    spectrum::read_record [file join $cases record_empty_line.dat] 4
} -returnCodes error -match glob -result {*record_empty_line.dat line 3: '' is not one number}

test read-6 {a value that is not a number fails} -body {
    spectrum::read_record [file join $cases record_nan.dat] 4
} -returnCodes error -match glob -result {*record_nan.dat line 2: 'nan' is not one number}

test read-7 {a record shorter than asked fails} -body {
    spectrum::read_record [file join $cases record_eight.dat] 16
} -returnCodes error -match glob -result {*record_eight.dat holds 8 values, expected 16}

test read-8 {a record of six values has no spectrum} -body {
    spectrum::amplitudes [spectrum::read_record [file join $cases record_six.dat] 6]
} -returnCodes error -match glob -result {*6 is not a power of two}

test read-9 {a garbled record of the model fails before any figure} -body {
    spectrum::analyse [file join $cases record_word.dat]
} -returnCodes error -match glob -result {*record_word.dat line 3: 'high' is not one number}

test read-10 {a missing record of the model fails} -body {
    spectrum::analyse [file join $cases no_such_record.dat]
} -returnCodes error -match glob -result {no record at *no_such_record.dat}

puts "spectrum.test: one record of the model, 32768 points"

# Write a model record of a tone at bin 101 into the run folder
file mkdir $run_folder
set record_path [file join $run_folder tone_101.txt]
set channel [open $record_path w]
foreach value [signal 32768 0.0 {101 100.0 0.3 923 50.0 1.9 1024 0.01 0.0 303 0.1 2.2 717 0.05 0.8}] {
    puts $channel [format %.12g $value]
}
close $channel

test speed-1 {one 32768-point amplitude spectrum completes} {
    set values [spectrum::read_record $record_path 32768]
    set start [clock microseconds]
    set amplitudes [spectrum::amplitudes $values]
    puts [format "spectrum.test: amplitude spectrum of 32768 points in %.2f s" [expr {([clock microseconds] - $start) * 1e-6}]]
    llength $amplitudes
} 16385

test speed-2 {a whole record is analysed from its file} {
    set start [clock microseconds]
    set result [spectrum::analyse $record_path]
    puts [format "spectrum.test: record read and analysed in %.2f s" [expr {([clock microseconds] - $start) * 1e-6}]]
    list [format %.4f [dict get $result sfdr_nyquist1_dbc]] [format %.4f [dict get $result sfdr_nyquist2_dbc]] \
        [format %.4f [dict get $result fs_spur_dbc]] [dict get $result nyquist1_spur_bin] [dict get $result nyquist2_spur_bin]
} {60.0000 60.0000 -80.0000 303 717}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
