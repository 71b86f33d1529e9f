# DAC conventions

namespace eval dac {
    variable full_scale_amps 4.0e-3
    variable codes 255
    variable load_ohms 25.0
    variable period 5.0e-9
    variable pattern_length 64
    variable pattern_cycles 13
    variable unary_cells 15
    variable binary_cells 4
}

# One LSB of v_od in volts
proc dac::lsb {} {
    variable full_scale_amps
    variable codes
    variable load_ohms
    return [expr {2.0 * $full_scale_amps / $codes * $load_ohms}]
}

# Ideal data-half v_od of a code
proc dac::ideal {code} {
    variable codes
    return [expr {($code - $codes / 2.0) * [dac::lsb]}]
}

# Code of the test sine at one sample
proc dac::pattern_code {index} {
    variable pattern_length
    variable pattern_cycles
    set pi [expr {acos(-1)}]
    set phase [expr {2.0 * $pi * $pattern_cycles * ($index % $pattern_length) / $pattern_length}]
    return [expr {int(round(127.5 + 127.5 * sin($phase)))}]
}

# Cell bits of a code: 15 thermometer bits, then 4 binary bits
proc dac::bits {code} {
    variable unary_cells
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "code $code is not an 8-bit code"
    }
    set upper [expr {$code >> 4}]
    set bits {}
    for {set cell 0} {$cell < $unary_cells} {incr cell} {
        lappend bits [expr {$cell < $upper}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Units of each cell
proc dac::weights {} {
    return {16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 1 2 4 8}
}
