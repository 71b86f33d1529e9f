# Model and calibration runs of a spec folder

source [file join [file dirname [info script]] figures.tcl]

namespace eval runs {
    variable corner_order {tt ss_cold ff_hot}
}

# Corner and sample of a run folder named like tt_sample_3
proc runs::point {name} {
    if {![regexp {^(\w+?)_sample_([0-9]+)$} $name -> corner sample]} {
        error "run folder $name is not named CORNER_sample_N"
    }
    return [list $corner $sample]
}

# Order runs by corner as the specification lists them, then by sample
proc runs::compare {first second} {
    variable corner_order
    lassign $first corner_a sample_a
    lassign $second corner_b sample_b
    set rank_a [lsearch -exact $corner_order $corner_a]
    set rank_b [lsearch -exact $corner_order $corner_b]
    if {$rank_a < 0} {
        set rank_a [llength $corner_order]
    }
    if {$rank_b < 0} {
        set rank_b [llength $corner_order]
    }
    if {$rank_a != $rank_b} {
        return [expr {$rank_a - $rank_b}]
    }
    if {$corner_a ne $corner_b} {
        return [string compare $corner_a $corner_b]
    }
    return [expr {$sample_a - $sample_b}]
}

# Figures of every run of one bench, keyed by corner and sample. Each run must print every name.
proc runs::read {spec bench log names} {
    set folder [file join $spec $bench]
    if {![file isdirectory $folder]} {
        error "no $bench runs under $spec"
    }
    set points {}
    foreach path [glob -nocomplain -directory $folder -type d *_sample_*] {
        lappend points [runs::point [file tail $path]]
    }
    if {[llength $points] == 0} {
        error "no $bench runs under $spec"
    }
    set result {}
    foreach point [lsort -command runs::compare $points] {
        lassign $point corner sample
        set path [file join $folder ${corner}_sample_$sample $log]
        set found [figures::read $path]
        foreach name $names {
            if {![dict exists $found $name]} {
                error "$path has no figure $name"
            }
        }
        dict set result $point $found
    }
    return $result
}
