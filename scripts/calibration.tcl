# Calibration figures

source [file join [file dirname [info script]] measure.tcl]

set table [measure::run_table calibration.dat]
measure::report [measure::calibration $table]
