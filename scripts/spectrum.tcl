# Spectrum and SFDR

namespace eval spectrum {
    variable cycles 1024
    variable points_per_cycle 32
}

# Read one record of a model run, one plain decimal number a line
proc spectrum::read_record {path points} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set channel [open $path r]
    set values {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set text [string trim $line]

        # Reject nan, inf and hex as well, because string is double takes them
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
            close $channel
            error "$path line $line_number: '$line' is not one number"
        }
        lappend values [expr {double($text)}]
    }
    close $channel
    if {[llength $values] != $points} {
        error "$path holds [llength $values] values, expected $points"
    }
    return $values
}

# Transform real values, returning the real and imaginary parts
proc spectrum::transform {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "transform length $count is not a power of two"
    }

    # Load the input in bit-reversed order
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    set index 0
    foreach value $values {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset real $reversed [expr {double($value)}]
        incr index
    }

    # Tabulate the twiddle factors once
    set half_count [expr {$count / 2}]
    set angle [expr {-2.0 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $half_count} {incr index} {
        lappend cosines [expr {cos($angle * $index)}]
        lappend sines [expr {sin($angle * $index)}]
    }

    # Combine pairs of transforms, doubling their size each stage
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set wr [lindex $cosines [expr {$offset * $stride}]]
            set wi [lindex $sines [expr {$offset * $stride}]]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Take the single-sided amplitude spectrum, bins 0 to N/2
proc spectrum::amplitudes {values} {
    lassign [spectrum::transform $values] real imaginary
    set count [llength $values]
    set last [expr {$count / 2}]
    set result {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin])}]

        # Leave DC and N/2 undoubled because they have no mirror bin
        if {$bin == 0 || $bin == $last} {
            lappend result [expr {$magnitude / $count}]
        } else {
            lappend result [expr {2.0 * $magnitude / $count}]
        }
    }
    return $result
}

# Find the carrier and the worst spur between two bins, inclusive
proc spectrum::sfdr {amplitudes first last} {
    set count [llength $amplitudes]
    if {![string is integer -strict $first] || ![string is integer -strict $last]} {
        error "bins $first to $last are not whole numbers"
    }
    if {$first < 0 || $last >= $count} {
        error "bins $first to $last lie outside the spectrum (bins 0 to [expr {$count - 1}])"
    }
    if {$last - $first < 1} {
        error "bins $first to $last hold fewer than two bins"
    }

    # Find the largest bin, then the largest of the others
    set carrier_bin $first
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {[lindex $amplitudes $bin] > [lindex $amplitudes $carrier_bin]} {
            set carrier_bin $bin
        }
    }
    set spur_bin [expr {$carrier_bin == $first ? $first + 1 : $first}]
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {$bin != $carrier_bin && [lindex $amplitudes $bin] > [lindex $amplitudes $spur_bin]} {
            set spur_bin $bin
        }
    }
    set carrier [lindex $amplitudes $carrier_bin]
    set spur [lindex $amplitudes $spur_bin]
    if {$spur <= 0.0} {
        error "bins $first to $last have no spur beside the carrier at bin $carrier_bin"
    }
    return [dict create carrier_bin $carrier_bin carrier $carrier spur_bin $spur_bin spur $spur \
        sfdr_db [expr {20.0 * log10($carrier / $spur)}]]
}

# Measure both Nyquist zones, the spur at fs and the DC level, for a record of whole clock
# cycles. SFDR leaves DC out, so the first zone starts at bin 1.
proc spectrum::zones {amplitudes cycles} {
    if {![string is integer -strict $cycles] || $cycles < 4 || $cycles % 2 != 0} {
        error "a record of $cycles clock cycles has no two Nyquist zones"
    }
    if {$cycles >= [llength $amplitudes]} {
        error "the spectrum ends at bin [expr {[llength $amplitudes] - 1}], below fs at bin $cycles"
    }
    set nyquist [expr {$cycles / 2}]
    set lower [spectrum::sfdr $amplitudes 1 $nyquist]
    set upper [spectrum::sfdr $amplitudes [expr {$nyquist + 1}] $cycles]

    # Check that the image of the tone, not a spur, is the carrier above fs/2
    set tone [dict get $lower carrier_bin]
    if {[dict get $upper carrier_bin] != $cycles - $tone} {
        error "the largest bin above fs/2 is [dict get $upper carrier_bin], not the image of the tone at bin [expr {$cycles - $tone}]"
    }

    # Refer the spur at fs and DC to the tone
    set carrier [dict get $lower carrier]
    set fs_spur [lindex $amplitudes $cycles]
    if {$fs_spur <= 0.0} {
        error "the spur at fs (bin $cycles) is zero"
    }
    set dc [expr {max([lindex $amplitudes 0], 1e-15 * $carrier)}]
    return [dict create \
        sfdr_nyquist1_dbc [dict get $lower sfdr_db] \
        sfdr_nyquist2_dbc [dict get $upper sfdr_db] \
        fs_spur_dbc [expr {20.0 * log10($fs_spur / $carrier)}] \
        dc_dbc [expr {20.0 * log10($dc / $carrier)}] \
        nyquist1_carrier_bin $tone \
        nyquist1_spur_bin [dict get $lower spur_bin] \
        nyquist2_carrier_bin [dict get $upper carrier_bin] \
        nyquist2_spur_bin [dict get $upper spur_bin]]
}

# Pick the worst of several records, each figure with the index of the record that gave it
proc spectrum::worst {records} {
    if {[llength $records] == 0} {
        error "no records to take the worst of"
    }
    set index 0
    foreach record $records {
        foreach name {sfdr_nyquist1_dbc sfdr_nyquist2_dbc fs_spur_dbc dc_dbc} {
            if {![dict exists $record $name]} {
                error "record $index has no $name"
            }
        }
        if {$index == 0} {
            set result [dict create \
                sfdr_nyquist1_dbc [dict get $record sfdr_nyquist1_dbc] sfdr_nyquist1_record 0 \
                sfdr_nyquist2_dbc [dict get $record sfdr_nyquist2_dbc] sfdr_nyquist2_record 0 \
                fs_spur_dbc [dict get $record fs_spur_dbc] fs_spur_record 0 \
                dc_dbc [dict get $record dc_dbc] dc_record 0]
        }

        # Keep the smallest SFDR, and the largest spur at fs and DC level
        foreach name {sfdr_nyquist1 sfdr_nyquist2} {
            if {[dict get $record ${name}_dbc] < [dict get $result ${name}_dbc]} {
                dict set result ${name}_dbc [dict get $record ${name}_dbc]
                dict set result ${name}_record $index
            }
        }
        foreach name {fs_spur dc} {
            if {[dict get $record ${name}_dbc] > [dict get $result ${name}_dbc]} {
                dict set result ${name}_dbc [dict get $record ${name}_dbc]
                dict set result ${name}_record $index
            }
        }
        incr index
    }
    return $result
}

# Analyse one record file of the model
proc spectrum::analyse {path} {
    variable cycles
    variable points_per_cycle
    set values [spectrum::read_record $path [expr {$cycles * $points_per_cycle}]]
    return [spectrum::zones [spectrum::amplitudes $values] $cycles]
}
