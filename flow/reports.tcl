# Flow report readers

namespace eval reports {}

# Read a whole report, which must exist and hold more than white space
proc reports::text {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    if {[string trim $content] eq ""} {
        error "report $path is empty"
    }
    return $content
}

# Worst slack of an OpenSTA path report, in its time unit
proc reports::worst_slack {path} {
    set worst ""
    foreach line [split [text $path] "\n"] {
        if {![string match "*slack (*" $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
            || ![string is double -strict $value]} {
            error "unreadable slack line in $path: [string trim $line]"
        }

        # A sign that disagrees with the verdict means a garbled line
        if {($state eq "MET") != ($value >= 0)} {
            error "slack $value is marked $state in $path"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no path with a slack in $path"
    }
    return $worst
}

# Violations left by the detailed router, from its last iteration in the log
proc reports::route_drc {path} {
    set matches [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} [text $path]]
    if {![llength $matches]} {
        error "no violation count from the detailed router in $path"
    }
    return [lindex $matches end]
}

# Nets that break the antenna rule, from the last check in the log
proc reports::antenna {path} {
    set matches [regexp -all -inline -line {Found (\d+) net violations\.?\s*$} [text $path]]
    if {![llength $matches]} {
        error "no antenna check in $path"
    }
    return [lindex $matches end]
}

# Markers in a KLayout report database, which must be complete
proc reports::klayout_drc {path} {
    set content [text $path]
    foreach tag {<report-database> <category> <items>} {
        if {[string first $tag $content] < 0} {
            error "no $tag in $path"
        }
    }
    if {![regexp {</items>\s*</report-database>\s*$} $content]} {
        error "report database $path is cut short"
    }
    return [regexp -all {<item>} $content]
}
