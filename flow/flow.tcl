# Search logic flow and sign-off

source [file join [file dirname [file normalize [info script]]] reports.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set results [file join $work results sky130hd trim_search base]
set logs [file join $work logs sky130hd trim_search base]
set drc_reports [file join $work reports sky130hd trim_search base]
set timing [file join $work timing]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Check the tools and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

# Run the stock flow with the design's settings, serial and with its output in a log.
# It runs in the work folder, because the final report leaves a file in the current folder.
proc orfs {log args} {
    global root work
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 {*}$args]
    set status [catch {
        cd $work
        exec {*}$command > $log 2>@1
    }]
    cd $root
    if {$status} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-20 end] "\n"]
        fail "make $args failed, log in [file tail $log]"
    }
}

# Drop the calling make's job server, which the flow's own make cannot reach
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}
set ::env(TMPDIR) /tmp

# Start empty, so that no report of an earlier run is read
foreach folder {logs objects reports results timing} {
    file delete -force [file join $work $folder]
}
file delete -force {*}[glob -nocomplain -directory $work *.log]
file mkdir $timing

puts "flow: synthesis, placement, clock tree and routing of trim_search"
orfs [file join $work flow.log] finish
puts "flow: the kit's DRC deck on the routed GDS"
orfs [file join $work drc.log] drc

# Read the corners' Liberty files from the configuration
orfs [file join $work corners.log] print-SLOW_LIB_FILES print-FAST_LIB_FILES
set channel [open [file join $work corners.log] r]
set corners [read $channel]
close $channel
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$name: (.+)$" $corners -> files($corner)]} {
        fail "no $name in the configuration"
    }
}

# Load the routed design with both corners and its extracted parasitics
puts "flow: timing the routed design"
define_corners slow fast
foreach corner {slow fast} {
    foreach file $files($corner) {
        read_liberty -corner $corner $file
    }
}
read_db [file join $results 6_final.odb]
read_sdc [file join $root flow constraint.sdc]
set_cmd_units -time ns
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner [file join $results 6_final.spef]
}

# Derate both corners by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Setup at the slow corner and hold at the fast one
set setup_report [file join $timing setup_slow.rpt]
set hold_report [file join $timing hold_fast.rpt]
report_checks -path_delay max -corner slow -group_path_count 5 -fields {slew cap} -digits 3 > $setup_report
report_checks -path_delay min -corner fast -group_path_count 5 -fields {slew cap} -digits 3 > $hold_report

# Count signal nets with pins but no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

# Cells and their area, without fill and tap cells
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / double([$block getDbUnitsPerMicron]) ** 2}]
}
puts [format "flow: %d cells, %.1f um2" $cells $area]

# Read the reports
set route_log [file join $logs 5_2_route.log]
if {[catch {
    set setup [reports::worst_slack $setup_report]
    set hold [reports::worst_slack $hold_report]
    set drc [reports::route_drc $route_log]
    set antenna [reports::antenna $route_log]
    set markers [reports::klayout_drc [file join $drc_reports 6_drc.lyrdb]]
} message]} {
    fail $message
}
puts "flow: $drc routing DRC, $antenna antenna, $markers kit DRC and $unrouted unrouted"

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "violations = [expr {$drc + $antenna + $markers + $unrouted}]"
