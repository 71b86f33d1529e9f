# Linearity figures

source [file join [file dirname [info script]] measure.tcl]

# Rows 0 to 18 hold one segment each, row 19 code 0, row 20 code 255
set table [measure::run_table linearity.dat]
set vod [measure::vod $table]
if {[llength $vod] != 21} {
    error "linearity.dat has [llength $vod] rows, expected 21"
}
measure::report [measure::linearity [lindex $vod 19] [lrange $vod 0 18] [lindex $vod 20]]
