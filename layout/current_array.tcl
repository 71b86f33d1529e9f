# Current array layout

set out_dir [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
cd $out_dir
drc off

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place a cell with its origin at a point in um
proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Label a port on metal at a point
proc pin {name layer x y number} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $number
}

# Set the slot pitch and the 18 x 18 grid with its dummy ring
set pitch_x 5.0
set pitch_y 4.0
set slots 18

# Set the switch gate length; the contact columns sit 0.28 um further apart than it
set switch_length 0.45
set switch_pitch [expr {$switch_length + 0.28}]

# Draw a substrate tap strip
proc tap_strip {x1 x2 y} {
    rect psubdiff $x1 $y $x2 [expr {$y + 0.29}]
    rect psc [expr {$x1 + 0.25}] [expr {$y + 0.06}] [expr {$x2 - 0.25}] [expr {$y + 0.23}]
    rect li [expr {$x1 + 0.17}] [expr {$y + 0.06}] [expr {$x2 - 0.17}] [expr {$y + 0.23}]
    rect mcon [expr {$x1 + 0.25}] [expr {$y + 0.06}] [expr {$x2 - 0.25}] [expr {$y + 0.23}]
}

# Draw a slot: a unit, the spare slot or a ring dummy. The gate contacts sit in the gap
# to the right of the slot, so every slot is drawn alike.
proc slot_cell {name kind} {
    load $name
    tap_strip 0 5.0 0
    rect m1 0 0 5.0 0.85

    # add the source and its AVSS contact
    rect ndiff 1.0 0.56 4.0 2.595
    rect ndiffc 1.06 0.62 3.94 0.79
    rect li 0.98 0.62 4.02 0.79
    rect mcon 1.06 0.62 3.94 0.79
    rect poly 0.87 0.845 5.135 2.345
    rect pc 4.915 1.51 5.085 1.68
    rect li 4.835 1.50 5.165 1.69

    if {$kind eq "ring"} {
        # tie the ring dummy to AVSS
        rect ndiff 1.0 2.595 4.0 2.63
        rect ndiffc 1.06 2.40 3.94 2.57
        rect li 0.98 2.40 4.02 2.57
        rect li 4.835 0.62 5.165 2.57
        rect li 4.02 0.62 4.835 0.79
        rect li 4.02 2.40 4.835 2.57
        return
    }

    # add the cascode on the same diffusion
    rect ndiff 0.5 2.595 4.5 3.63
    rect poly 0.37 2.845 5.135 3.345
    rect pc 4.915 3.01 5.085 3.18
    rect li 4.835 3.00 5.165 3.19
    rect ndiffc 0.56 3.40 4.44 3.57
    rect li 0.48 3.40 4.52 3.57

    if {$kind eq "spare"} {
        # tie the spare slot to AVSS
        rect li 4.835 0.62 5.165 3.57
        rect li 4.02 0.62 4.835 0.79
        rect li 4.52 3.40 4.835 3.57
        rect ndiffc 1.06 2.51 3.94 2.68
        rect li 0.98 2.51 4.835 2.68
        return
    }

    # connect the gates and the drain
    rect mcon 4.915 1.51 5.085 1.68
    rect m1 4.855 1.45 5.145 1.74
    rect mcon 4.915 3.01 5.085 3.18
    rect m1 4.80 2.98 5.20 3.21
    rect mcon 1.6 3.40 3.4 3.57
    rect m1 1.5 3.37 3.5 3.72
    rect via1 2.37 3.42 2.63 3.68
    rect m2 2.34 3.42 2.66 3.68
}

# Draw switch pairs on one diffusion, neighbours sharing a drain. Gates are contacted at
# the bottom only, because the drain and common columns leave no room for a strap over them.
proc strip_cell {name width pairs y0} {
    global switch_length switch_pitch
    load $name
    set y1 [expr {$y0 + $width}]
    set columns [expr {2 * $pairs}]
    rect ndiff -0.145 $y0 [expr {$switch_pitch * $columns + 0.145}] $y1

    # draw the contact columns, drains at even ones
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {$switch_pitch * $column}]
        rect ndiffc [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        if {$column % 2 == 0} {
            continue
        }

        # stack the common source up to metal4
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] 24.4
        rect m1 [expr {$x - 0.16}] 24.4 [expr {$x + 0.16}] 24.76
        rect via1 [expr {$x - 0.13}] 24.45 [expr {$x + 0.13}] 24.71
        rect m2 [expr {$x - 0.2}] 24.35 [expr {$x + 0.2}] 24.81
        rect via2 [expr {$x - 0.14}] 24.44 [expr {$x + 0.14}] 24.72
        rect m3 [expr {$x - 0.3}] 24.3 [expr {$x + 0.3}] 24.86
        rect via3 [expr {$x - 0.16}] 24.42 [expr {$x + 0.16}] 24.74
        rect m4 [expr {$x - 0.2}] 24.3 [expr {$x + 0.2}] 24.86
    }

    # draw the gates and lead them down
    for {set gate 0} {$gate < $columns} {incr gate} {
        set x [expr {$switch_pitch * ($gate + 0.5)}]
        rect poly [expr {$x - $switch_length / 2}] [expr {$y0 - 0.58}] [expr {$x + $switch_length / 2}] [expr {$y1 + 0.13}]
        rect pc [expr {$x - 0.085}] [expr {$y0 - 0.50}] [expr {$x + 0.085}] [expr {$y0 - 0.33}]
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.58}] [expr {$x + 0.085}] [expr {$y0 - 0.25}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 - 0.50}] [expr {$x + 0.085}] [expr {$y0 - 0.33}]
        rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.58}] [expr {$x + 0.13}] [expr {$y0 - 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$y0 - 0.545}] [expr {$x + 0.13}] [expr {$y0 - 0.285}]
        rect m2 [expr {$x - 0.13}] [expr {$y0 - 0.58}] [expr {$x + 0.13}] [expr {$y0 - 0.25}]
        rect m2 [expr {$x - 0.07}] -4.0 [expr {$x + 0.07}] [expr {$y0 - 0.4}]
    }
}

# Assign the unit grid. Each cell takes rows r and 7 - r of the lower half, four units
# a row in every fourth column, and the point mirrors of those units in the upper half.
proc cell_map {} {
    set map [dict create]
    foreach group {0 1 2 3} {
        set rows [list $group [expr {7 - $group}]]
        foreach share {0 1 2 3} {
            set units {}
            foreach row $rows offset [list $share [expr {($share + 2) % 4}]] {
                foreach column [list $offset [expr {$offset + 4}] [expr {$offset + 8}] [expr {$offset + 12}]] {
                    lappend units [list $row $column]
                }
            }
            set cell [expr {4 * $group + $share}]
            if {$cell < 15} {
                foreach unit $units {
                    dict set map $unit $cell
                }
                continue
            }

            # split the binary group, the spare slot opposite the LSB
            foreach unit $units cell {18 17 18 16 18 17 18 15} {
                dict set map $unit $cell
            }
        }
    }
    foreach unit [dict keys $map] {
        lassign $unit row column
        set cell [dict get $map $unit]
        set mirror [list [expr {15 - $row}] [expr {15 - $column}]]
        dict set map $mirror [expr {$cell == 15 ? "spare" : $cell}]
    }
    return $map
}

# Draw the cells
puts "draw the slot and switch cells"
slot_cell current_array_unit unit
slot_cell current_array_spare spare
slot_cell current_array_ring ring
strip_cell current_array_switches 24 15 0
foreach cell {15 16 17 18} width {1.5 3 6 12} {
    strip_cell current_array_switch$cell $width 1 8.5
}

load current_array
set map [cell_map]

# Place the slots
puts "place the unit grid"
for {set row 0} {$row < $slots} {incr row} {
    for {set column 0} {$column < $slots} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set key [list [expr {$row - 1}] [expr {$column - 1}]]
        if {![dict exists $map $key]} {
            place current_array_ring $x $y
        } elseif {[dict get $map $key] eq "spare"} {
            place current_array_spare $x $y
        } else {
            place current_array_unit $x $y
        }
    }
}

# Place the switch row, the binary pairs on the right drawn mirrored
puts "place the switch row"
set pair_base -27.0
set array_width [expr {$slots * $pitch_x}]
set middle [expr {$array_width / 2}]
set strip_x [expr {$middle - $switch_pitch * 15}]
place current_array_switches $strip_x $pair_base
set drains {}
for {set cell 0} {$cell < 15} {incr cell} {
    set left [expr {$strip_x + 2 * $switch_pitch * $cell}]
    set first [expr {$cell % 2 == 0 ? "P" : "N"}]
    set second [expr {$cell % 2 == 0 ? "N" : "P"}]
    dict set trunk_x $cell [expr {$left + $switch_pitch}]
    dict set gate_x $cell D$first [expr {$left + 0.5 * $switch_pitch}]
    dict set gate_x $cell D$second [expr {$left + 1.5 * $switch_pitch}]
    lappend drains $first $left 0 24
}
lappend drains N [expr {$strip_x + 30 * $switch_pitch}] 0 24
# Move the binary pairs and the rails out as the unary row grows with the pitch
set spread [expr {15 * ($switch_pitch - 0.58)}]
foreach cell {18 16 15 17} offset {-14.0 -11.0 11.0 14.0} width {12 3 1.5 6} {
    set offset [expr {$offset + ($offset < 0 ? -$spread : $spread)}]
    set left [expr {$middle + $offset - $switch_pitch}]
    place current_array_switch$cell $left $pair_base
    set first [expr {$offset < 0 ? "P" : "N"}]
    set second [expr {$offset < 0 ? "N" : "P"}]
    dict set trunk_x $cell [expr {$left + $switch_pitch}]
    dict set gate_x $cell D$first [expr {$left + 0.5 * $switch_pitch}]
    dict set gate_x $cell D$second [expr {$left + 1.5 * $switch_pitch}]
    lappend drains $first $left 8.5 $width $second [expr {$left + 2 * $switch_pitch}] 8.5 $width
}

# Connect the drains to the output rails. The binary pairs start at y = 8.5, so each
# drain reaches its rail upwards, away from the gate contacts.
foreach {type x bottom width} $drains {
    set y [expr {$pair_base + ($type eq "P" ? 15.0 : 9.0)}]
    set top [expr {$pair_base + $bottom + $width}]
    if {$top < $y + 0.2} {
        rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] [expr {$y + 0.2}]
    }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Route the common sources: metal3 tracks, metal4 trunks
puts "route the common sources"
set track_pitch 0.665
set trunk_top [dict create]
for {set row 0} {$row < 16} {incr row} {
    set base [expr {($row + 1) * $pitch_y}]
    set cells {}
    dict for {unit cell} $map {
        if {[lindex $unit 0] == $row && $cell ne "spare" && $cell ni $cells} {
            lappend cells $cell
        }
    }
    foreach cell [lsort -integer $cells] track [list 0 1 2 3 4 5] {
        if {$cell eq ""} {
            continue
        }
        set y [expr {$base + 0.335 + $track * $track_pitch}]
        set trunk [dict get $trunk_x $cell]
        set low $trunk
        set high $trunk
        dict for {unit owner} $map {
            lassign $unit unit_row column
            if {$unit_row != $row || $owner ne $cell} {
                continue
            }
            set x [expr {($column + 1) * $pitch_x + 2.5}]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            rect m2 [expr {$x - 0.14}] [expr {min($y - 0.19, $base + 3.42)}] [expr {$x + 0.14}] [expr {max($y + 0.19, $base + 3.68)}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        rect m3 [expr {$low - 0.3}] [expr {$y - 0.17}] [expr {$high + 0.3}] [expr {$y + 0.17}]
        rect via3 [expr {$trunk - 0.16}] [expr {$y - 0.16}] [expr {$trunk + 0.16}] [expr {$y + 0.16}]
        if {![dict exists $trunk_top $cell] || [dict get $trunk_top $cell] < $y + 0.2} {
            dict set trunk_top $cell [expr {$y + 0.2}]
        }
    }
}
for {set cell 0} {$cell < 19} {incr cell} {
    set x [dict get $trunk_x $cell]
    rect m4 [expr {$x - 0.2}] [expr {$pair_base + 24.3}] [expr {$x + 0.2}] [dict get $trunk_top $cell]
}

# Draw the row straps
puts "route VBN, VBC and AVSS"
set left_vbc -1.4
set left_vbn -2.4
set left_avss -6.0
proc mirror_x {x} {
    return [expr {$::array_width - $x}]
}
for {set row 0} {$row < $slots} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m1 $left_avss $y [mirror_x $left_avss] [expr {$y + 0.85}]
    if {$row == 0 || $row == $slots - 1} {
        continue
    }
    rect m1 $left_vbn [expr {$y + 1.45}] [mirror_x $left_vbn] [expr {$y + 1.74}]
    rect m1 $left_vbc [expr {$y + 2.98}] [mirror_x $left_vbc] [expr {$y + 3.21}]
    foreach x [list $left_vbn [mirror_x [expr {$left_vbn + 0.4}]]] {
        rect via1 [expr {$x + 0.07}] [expr {$y + 1.465}] [expr {$x + 0.33}] [expr {$y + 1.725}]
    }
    foreach x [list $left_vbc [mirror_x [expr {$left_vbc + 0.4}]]] {
        rect m1 $x [expr {$y + 2.935}] [expr {$x + 0.4}] [expr {$y + 3.255}]
        rect via1 [expr {$x + 0.07}] [expr {$y + 2.965}] [expr {$x + 0.33}] [expr {$y + 3.225}]
    }
}

# Tap the switch row
set tap_low [expr {$pair_base - 2.0}]
set tap_high [expr {$pair_base + 25.5}]
foreach y [list $tap_low $tap_high] {
    tap_strip -0.5 [expr {$array_width + 0.5}] $y
    rect m1 $left_avss [expr {$y - 0.06}] [mirror_x $left_avss] [expr {$y + 0.35}]
}

# Draw the side feeders
set top [expr {$slots * $pitch_y}]
foreach x [list $left_vbn [mirror_x [expr {$left_vbn + 0.4}]]] {
    rect m2 $x $pitch_y [expr {$x + 0.4}] [expr {$top + 2.0}]
}
foreach x [list $left_vbc [mirror_x [expr {$left_vbc + 0.4}]]] {
    rect m2 $x $pitch_y [expr {$x + 0.4}] [expr {$top + 1.0}]
}
set avss_rows [list $tap_low $tap_high]
for {set row 0} {$row < $slots} {incr row} {
    lappend avss_rows [expr {$row * $pitch_y + 0.06}]
}
foreach x [list $left_avss [mirror_x [expr {$left_avss + 3.0}]]] {
    rect m3 $x [expr {$tap_low - 0.06}] [expr {$x + 3.0}] [expr {$top + 4.5}]
    foreach y $avss_rows {
        rect via1 [expr {$x + 0.2}] [expr {$y}] [expr {$x + 2.8}] [expr {$y + 0.29}]
        rect m2 [expr {$x + 0.1}] [expr {$y - 0.06}] [expr {$x + 2.9}] [expr {$y + 0.35}]
        rect via2 [expr {$x + 0.2}] [expr {$y - 0.02}] [expr {$x + 2.8}] [expr {$y + 0.31}]
    }
}

# Join the feeders across the top
rect m3 $left_vbc [expr {$top + 0.5}] [mirror_x $left_vbc] [expr {$top + 1.0}]
rect m3 $left_vbn [expr {$top + 1.5}] [mirror_x $left_vbn] [expr {$top + 2.0}]
rect m3 $left_avss [expr {$top + 2.5}] [mirror_x $left_avss] [expr {$top + 4.5}]
foreach x [list $left_vbc [mirror_x [expr {$left_vbc + 0.4}]]] {
    rect via2 [expr {$x + 0.06}] [expr {$top + 0.61}] [expr {$x + 0.34}] [expr {$top + 0.89}]
}
foreach x [list $left_vbn [mirror_x [expr {$left_vbn + 0.4}]]] {
    rect via2 [expr {$x + 0.06}] [expr {$top + 1.61}] [expr {$x + 0.34}] [expr {$top + 1.89}]
}

# Draw the output rails
set rail_low [expr {$middle - 15.0 - $spread}]
set rail_high [expr {$middle + 15.0 + $spread}]
rect m3 $rail_low [expr {$pair_base + 14.0}] $rail_high [expr {$pair_base + 16.0}]
rect m3 $rail_low [expr {$pair_base + 8.0}] $rail_high [expr {$pair_base + 10.0}]

# Label the ports in the schematic's order
set number 1
foreach side {P N} {
    for {set cell 0} {$cell < 19} {incr cell} {
        set x [dict get $gate_x $cell D$side]
        rect m2 [expr {$x - 0.07}] [expr {$pair_base - 4.0}] [expr {$x + 0.07}] [expr {$pair_base - 3.0}]
        pin D$side$cell metal2 $x [expr {$pair_base - 3.9}] $number
        incr number
    }
}
pin VBN metal3 $middle [expr {$top + 1.75}] 39
pin VBC metal3 $middle [expr {$top + 0.75}] 40
pin OUTP metal3 $middle [expr {$pair_base + 15.0}] 41
pin OUTN metal3 $middle [expr {$pair_base + 9.0}] 42
pin AVSS metal3 $middle [expr {$top + 3.5}] 43

# Name the common sources
for {set cell 0} {$cell < 19} {incr cell} {
    set x [dict get $trunk_x $cell]
    box values [format %.3fum $x] [format %.3fum [expr {$pair_base + 24.5}]] [format %.3fum $x] [format %.3fum [expr {$pair_base + 24.5}]]
    label common$cell c metal4
}

gds write [file join $out_dir current_array.gds]
puts "wrote [file join $out_dir current_array.gds]"
quit -noprompt
