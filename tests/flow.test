# Flow report tests

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. flow reports.tcl]

set cases [file join [file dirname [info script]] cases]

puts "flow.test: reading report excerpts"

test slack-1 {the worst of two setup paths is kept when it comes last} {
    reports::worst_slack [file join $cases flow_setup.rpt]
} 0.013

test slack-2 {the worst of two setup paths is kept when it comes first} {
    reports::worst_slack [file join $cases flow_setup_swapped.rpt]
} 0.013

test slack-3 {a violated hold path keeps its negative sign} {
    reports::worst_slack [file join $cases flow_hold_violated.rpt]
} -0.042

test slack-4 {a slack with a word in its number fails} -body {
    reports::worst_slack [file join $cases flow_slack_garbled.rpt]
} -returnCodes error -match glob -result {unreadable slack line*0.4x7*}

test slack-5 {a negative slack marked as met fails} -body {
    reports::worst_slack [file join $cases flow_slack_sign.rpt]
} -returnCodes error -match glob -result {slack -0.042 is marked MET*}

test slack-6 {a report without paths fails} -body {
    reports::worst_slack [file join $cases flow_no_paths.rpt]
} -returnCodes error -match glob -result {no path with a slack*}

test slack-7 {an empty report fails} -body {
    reports::worst_slack [file join $cases flow_empty.rpt]
} -returnCodes error -match glob -result {*is empty}

test slack-8 {a missing report fails} -body {
    reports::worst_slack [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no report at*}

test route-1 {the router's count comes from its last iteration} {
    reports::route_drc [file join $cases flow_route.log]
} 4

test route-2 {a log that stops before the first count fails} -body {
    reports::route_drc [file join $cases flow_route_cut.log]
} -returnCodes error -match glob -result {no violation count*}

test route-3 {an empty log fails} -body {
    reports::route_drc [file join $cases flow_empty.rpt]
} -returnCodes error -match glob -result {*is empty}

test antenna-1 {the antenna count comes from the last check} {
    reports::antenna [file join $cases flow_route.log]
} 2

test antenna-2 {a log without an antenna check fails} -body {
    reports::antenna [file join $cases flow_route_cut.log]
} -returnCodes error -match glob -result {no antenna check*}

test klayout-1 {every marker of the DRC deck is counted} {
    reports::klayout_drc [file join $cases flow_drc.lyrdb]
} 2

test klayout-2 {a clean database counts zero} {
    reports::klayout_drc [file join $cases flow_drc_clean.lyrdb]
} 0

test klayout-3 {a database cut short fails} -body {
    reports::klayout_drc [file join $cases flow_drc_cut.lyrdb]
} -returnCodes error -match glob -result {*is cut short}

test klayout-4 {a text that is no report database fails} -body {
    reports::klayout_drc [file join $cases flow_setup.rpt]
} -returnCodes error -match glob -result {no <report-database>*}

test klayout-5 {a missing database fails} -body {
    reports::klayout_drc [file join $cases no_such_report.lyrdb]
} -returnCodes error -match glob -result {no report at*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
