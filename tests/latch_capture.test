# Tests of the latch testbench's capture check (benches/latch_capture.inc) on known waveforms

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file normalize [file dirname [info script]]]
set template [file join $here cases latch_capture_known.sp]
set include [file join $here .. benches latch_capture.inc]

# Run the known deck with the given bits of the hold and setup latches, optionally without SDP,
# and return the capture check's figures as a dict; a figure that ngspice did not print is absent
proc capture {hold setup {drop_setup 0}} {
    global template include
    set folder [makeDirectory capture]
    set text [read [set channel [open $template]]][close $channel]
    regsub -line {^\.param h0=.*$} $text ".param [join [lmap index {0 1 2 3 4 5 6 7} bit $hold {set x h$index=$bit}]]" text
    regsub -line {^\.param s0=.*$} $text ".param [join [lmap index {0 1 2 3 4 5 6 7} bit $setup {set x s$index=$bit}]]" text
    regsub -line {^\.include .*$} $text ".include [file normalize $include]" text
    if {$drop_setup} {
        regsub -line {^RSDP .*$} $text "" text
        regsub -line {^RLOAD .*$} $text "" text
        regsub -all {SDP_SOURCE} $text {floating_source} text
    }
    set deck [file join $folder known.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b $deck 2>@1} output
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(hold_bit_errors|setup_bit_errors|capture_errors)\s*=\s*(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name [expr {double($value)}]
        }
    }
    return $found
}

set pattern {1 0 1 0 1 1 1 0}

test capture-clean {the pattern itself gives no errors} -body {
    set found [capture $pattern $pattern]
    list [dict get $found hold_bit_errors] [dict get $found setup_bit_errors] [dict get $found capture_errors]
} -result {0.0 0.0 0.0}

test capture-one-hold {one wrong bit in the hold latch counts once, against that latch} -body {
    set found [capture {1 0 0 0 1 1 1 0} $pattern]
    list [dict get $found hold_bit_errors] [dict get $found setup_bit_errors] [dict get $found capture_errors]
} -result {1.0 0.0 1.0}

test capture-unequal-order-1 {one hold error and two setup errors are counted against their own latches} -body {
    set found [capture {1 1 1 0 1 1 1 0} {0 0 1 0 1 1 1 1}]
    list [dict get $found hold_bit_errors] [dict get $found setup_bit_errors] [dict get $found capture_errors]
} -result {1.0 2.0 3.0}

test capture-unequal-order-2 {the same counts the other way round} -body {
    set found [capture {0 0 1 0 1 1 1 1} {1 1 1 0 1 1 1 0}]
    list [dict get $found hold_bit_errors] [dict get $found setup_bit_errors] [dict get $found capture_errors]
} -result {2.0 1.0 3.0}

test capture-inverted {every bit inverted, as a swapped output or half would show, gives all 16} -body {
    set found [capture {0 1 0 1 0 0 0 1} {0 1 0 1 0 0 0 1}]
    dict get $found capture_errors
} -result 16.0

test capture-missing-node {without the setup latch's node the check gives no count} -body {
    set found [capture $pattern $pattern 1]
    dict exists $found capture_errors
} -result 0

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
