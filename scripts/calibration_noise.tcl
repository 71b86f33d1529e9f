# Calibration with the sensor's noise injected

source [file join [file dirname [info script]] figures.tcl]

set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set figure pin_noise_uv
set missed 0

foreach corner {tt ss_cold ff_hot} {
    # Size the injected noise from the noise estimate at this corner
    set folder build/calibration-noise/noise-$corner
    puts "calibration-noise: noise estimate at $corner"
    if {[catch {exec signoff sim signoff/glorz.toml sensor_noise --corner $corner --out $folder -j 1 >@ stdout 2>@ stderr}]} {
        puts "calibration-noise: the noise estimate misses its row at $corner, and is injected as it is"
    }
    set logs [glob -nocomplain [file join $folder spec sensor_noise $corner* run.log]]
    if {[llength $logs] != 1} {
        error "no sensor_noise run log at $corner"
    }
    set found [figures::read [lindex $logs 0]]
    if {![dict exists $found $figure]} {
        error "the sensor_noise run at $corner printed no $figure"
    }
    set noise [dict get $found $figure]

    # Calibrate five samples with that noise, going on to the next corner after a missed row
    puts "calibration-noise: $noise uV rms at $corner, five samples"
    if {[catch {exec signoff sim signoff/extra/calibration_noise.toml calibration_noise --corner $corner --samples 5 \
            --at noise_uv=$noise --out build/calibration-noise/calibration-$corner -j $jobs >@ stdout 2>@ stderr}]} {
        puts "calibration-noise: a row missed or a run failed at $corner"
        incr missed
    }
}
if {$missed > 0} {
    exit 1
}
