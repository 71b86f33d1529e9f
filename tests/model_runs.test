# Tests of the model run tables

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. scripts fs_floor.tcl]
source [file join [file dirname [info script]] .. scripts model_samples.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

puts "model_runs.test: reading runs"

test point-1 {a run folder gives its corner and sample} {
    list [runs::point tt_sample_3] [runs::point ss_cold_sample_12]
} {{tt 3} {ss_cold 12}}

test point-2 {a folder named otherwise fails} -body {
    runs::point tt_first
} -returnCodes error -result {run folder tt_first is not named CORNER_sample_N}

test order-1 {runs sort by the specification's corners, then by sample, from any order} {
    set points {{ff_hot 1} {tt 2} {ss_cold 1} {tt 10} {tt 1} {sf 1}}
    list [lsort -command runs::compare $points] [lsort -command runs::compare [lreverse $points]]
} {{{tt 1} {tt 2} {tt 10} {ss_cold 1} {ff_hot 1} {sf 1}} {{tt 1} {tt 2} {tt 10} {ss_cold 1} {ff_hot 1} {sf 1}}}

test read-1 {the model runs of a folder come back in order with their figures} {
    set runs [runs::read [file join $cases runs] model command.log {trim_code offset_after_lsb}]
    list [dict keys $runs] [dict get $runs {tt 2} trim_code] [dict get $runs {ff_hot 1} offset_after_lsb]
} {{{tt 1} {tt 2} {ss_cold 1} {ff_hot 1}} -3 0.06}

test read-2 {a run without a figure fails} -body {
    runs::read [file join $cases runs_missing] model command.log [fs_floor::names]
} -returnCodes error -match glob -result {*tt_sample_1/command.log has no figure tone101_fs_spur_dbc}

test read-3 {a garbled figure fails} -body {
    runs::read [file join $cases runs_garbled] model command.log [fs_floor::names]
} -returnCodes error -match glob -result {*tt_sample_1/command.log has no figure offset_after_lsb}

test read-4 {a folder without runs of the bench fails} -body {
    runs::read [file join $cases runs_partial] model command.log {trim_code}
} -returnCodes error -match glob -result {no model runs under *runs_partial}

test read-5 {a misnamed run folder fails} -body {
    runs::read [file join $cases runs_misnamed] model command.log {trim_code}
} -returnCodes error -result {run folder tt_sample_x is not named CORNER_sample_N}

puts "model_runs.test: spur at fs"

test static-1 {0.1 LSB between the halves is -60 dBc, 0.2 LSB 6 dB more, in either sign} {
    list [format %.4f [fs_floor::static_spur_dbc 0.05 -0.05]] [format %.4f [fs_floor::static_spur_dbc -0.05 0.05]] \
        [format %.4f [fs_floor::static_spur_dbc 0.15 -0.05]]
} {-60.0000 -60.0000 -53.9794}

test shares-1 {the tone farthest from the zero half sets the shares, which add up to the difference} {
    set runs [runs::read [file join $cases runs] model command.log [fs_floor::names]]
    set shares [fs_floor::shares [dict get $runs {tt 1}]]
    list [near [dict get $shares inl_lsb] 0.03 1e-9] [near [dict get $shares sensor_lsb] 0.0125 1e-9] \
        [near [dict get $shares trim_lsb] 0.0202 1e-9] [near [dict get $shares difference_lsb] 0.0627 1e-9] \
        [format %.3f [dict get $shares static_dbc]] [dict get $shares model_dbc]
} {1 1 1 1 -64.055 -64.1}

test shares-2 {a tone nearer the zero half does not set the shares} {
    set found [dict get [runs::read [file join $cases runs] model command.log [fs_floor::names]] {tt 2}]
    dict set found tone23_data_mean_lsb -0.0500
    near [dict get [fs_floor::shares $found] inl_lsb] -0.0119 1e-9
} {1}

test shares-3 {the trim step's share is the ideal sensor's calibration, and the sensor's the rest} {
    set found [dict get [runs::read [file join $cases runs] model command.log [fs_floor::names]] {tt 2}]
    set shares [fs_floor::shares $found]
    list [near [dict get $shares trim_lsb] -0.012 1e-9] [near [dict get $shares sensor_lsb] -0.040 1e-9]
} {1 1}

test table-1 {the tables list every run and name the worst spur} {
    set lines [fs_floor::tables [runs::read [file join $cases runs] model command.log [fs_floor::names]]]
    list [llength [lsearch -all -regexp $lines {^(tt|ss_cold|ff_hot) [0-9]}]] [lindex $lines end]
} {8 {worst spur at fs: -60.70 dBc (tt 2), -0.70 dB from -60 dBc}}

puts "model_runs.test: model samples"

test samples-1 {each model run sits beside the calibration run of its corner and sample, half steps counted} {
    set model [runs::read [file join $cases runs] model command.log $samples::model_names]
    set calibration [runs::read [file join $cases runs] calibration post.log $samples::calibration_names]
    set lines [samples::table [samples::pairs $model $calibration]]
    list [lindex $lines 4] [lindex $lines end]
} {{tt 1              -0.2171   -0.2165    +2.0    +2.0   +0.0327   +0.0290   -0.0125} {untrimmed offsets differ by 0.0029 LSB rms; 3 of 4 trim codes are equal}}

test samples-2 {a model run without its calibration run fails} -body {
    set model [runs::read [file join $cases runs] model command.log $samples::model_names]
    set calibration [runs::read [file join $cases runs_partial] calibration post.log $samples::calibration_names]
    samples::pairs $model $calibration
} -returnCodes error -result {no calibration run at tt sample 2}

test samples-3 {a missing calibration folder fails} -body {
    samples::main [file join $cases runs] [file join $cases no_such_run]
} -returnCodes error -match glob -result {no calibration runs under *no_such_run}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
