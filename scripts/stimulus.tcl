# Data vectors for the pattern bench

source [file join [file dirname [info script]] dac.tcl]

# Launch each code 0.25 ns after its rising edge, as a front-end register would
proc write_vectors {path cycles first_edge launch_delay} {
    set channel [open $path w]
    puts $channel "* pattern vectors, written by scripts/stimulus.tcl"
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set time [expr {$cycle == 0 ? 0.0 : $first_edge + ($cycle - 1) * $dac::period + $launch_delay}]
        set states {}
        foreach bit [dac::bits [dac::pattern_code $cycle]] {
            lappend states ${bit}s
        }
        puts $channel [format "%.4e %s" $time [join $states " "]]
    }
    close $channel
}

lassign $argv path cycles
if {$path eq "" || ![string is integer -strict $cycles]} {
    puts stderr "usage: tclsh stimulus.tcl PATH CYCLES"
    exit 1
}
puts "write $cycles pattern vectors to $path"
write_vectors $path $cycles 5.04e-9 0.25e-9
