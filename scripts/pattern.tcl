# Pattern figures

source [file join [file dirname [info script]] measure.tcl]

set table [measure::run_table pattern.dat]
measure::report [measure::pattern $table]
