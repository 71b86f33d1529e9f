# Datasheet plot data tests

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. scripts datasheet_figures.tcl]

proc run_figures {first second} {
    set found [dict create sfdr_nyquist1_dbc $first sfdr_nyquist2_dbc $second]
    foreach tone $datasheet::tones {
        dict set found tone${tone}_sfdr_nyquist1_dbc [expr {$first + $tone / 1000.0}]
        dict set found tone${tone}_sfdr_nyquist2_dbc $second
    }
    return $found
}

puts "worst run"

test worst-1 {the run with the least margin is picked in either order} {
    set low [run_figures 60.0 45.0]
    set high [run_figures 52.0 55.0]
    list [datasheet::worst_run [dict create a $low b $high]] [datasheet::worst_run [dict create b $high a $low]]
} {a a}

test worst-2 {a first-zone margin smaller than the second's decides} {
    datasheet::worst_run [dict create a [run_figures 49.0 60.0] b [run_figures 60.0 44.0]]
} {a}

puts "tables"

test sfdr-1 {each tone gives its frequency, its image and both SFDRs} {
    lindex [datasheet::sfdr_table [run_figures 55.0 50.0]] 1
} {19.7265625 55.101 180.2734375 50.0}

test sfdr-2 {a run without a tone's figure fails} -body {
    set found [run_figures 55.0 50.0]
    dict unset found tone199_sfdr_nyquist2_dbc
    datasheet::sfdr_table $found
} -returnCodes error -match glob -result {*no tone199_sfdr_nyquist2_dbc*}

test runs-1 {a folder without model runs fails} -body {
    datasheet::model_runs [file join [file dirname [info script]] cases]
} -returnCodes error -match glob -result {no model runs under *}

set cases [file join [file dirname [info script]] cases]

# Amplitudes of 4 points a clock cycle over 1024 cycles: tones given as bin and amplitude over DC
proc spectrum_of {dc tones} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < 4096} {incr index} {
        set value $dc
        foreach {bin amplitude} $tones {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $index / 4096)}]
        }
        lappend values $value
    }
    return [spectrum::amplitudes $values]
}

proc marks_text {marks} {
    lmap mark $marks {format "%s %.4f %.3f" {*}$mark}
}

puts "spectrum marks"

test marks-1 {DC, fs and the worst spur of each zone are marked at their frequencies and levels} {
    marks_text [datasheet::spectrum_marks [spectrum_of 0.01 {101 1.0 923 0.5 1024 0.001 303 0.002 717 0.003}]]
} {{DC 0.0000 -40.000} {fs 200.0000 -60.000} {worst spur to fs/2 59.1797 -53.979} {worst spur above fs/2 140.0391 -50.458}}

test marks-2 {a DC level above every spur is marked as DC, never as the worst spur} {
    lrange [marks_text [datasheet::spectrum_marks [spectrum_of -0.05 {101 1.0 923 0.5 1024 0.001 303 0.002 40 0.004}]]] 0 2
} {{DC 0.0000 -26.021} {fs 200.0000 -60.000} {worst spur to fs/2 7.8125 -47.959}}

test marks-3 {a spectrum whose image is not the largest bin above fs/2 fails} -body {
    datasheet::spectrum_marks [spectrum_of 0.0 {101 1.0 923 0.2 1024 0.001 700 0.5}]
} -returnCodes error -match glob -result {*largest bin above fs/2 is 700*}

test linearity-1 {one unary cell 2% high gives a DNL near +0.32 LSB where it turns on and an INL that bends there} {
    set rows [datasheet::linearity_table [file join $cases linearity_one_cell_high.dat]]
    set step [expr {(255.0 + 0.32) / 255.0}]
    list [expr {abs([lindex $rows 64 2] - (1.32 / $step - 1.0)) < 1e-6}] \
        [expr {abs([lindex $rows 48 2] - (1.0 / $step - 1.0)) < 1e-6}] \
        [expr {abs([lindex $rows 0 1]) < 1e-9 && abs([lindex $rows 255 1]) < 1e-6}] \
        [expr {[lindex $rows 64 1] > [lindex $rows 63 1]}]
} {1 1 1 1}

test linearity-2 {a linearity run with a missing row fails} -body {
    datasheet::linearity_table [file join $cases linearity_short.dat]
} -returnCodes error -match glob -result {*20 rows, expected 21*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
