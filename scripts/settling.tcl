# Settling figures

source [file join [file dirname [info script]] measure.tcl]

set table [measure::run_table settling.dat]
measure::report [measure::settling $table]
