# Offset sensor hold margin

source [file join [file dirname [info script]] measure.tcl]

set table [measure::run_table sensor_edges.dat]
measure::report [measure::hold_margin $table]
