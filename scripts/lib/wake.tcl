# figures of the wake bench: power-down, release and the first valid code

source [file join [file dirname [info script]] dc.tcl]

namespace eval wake {}

# falling edge of the power-down pin after its rise
proc wake::release {rows pd_rise} {
    set previous 0
    foreach row $rows {
        lassign $row time pd
        set high [expr {$pd > 0.5}]
        if {$previous && !$high && $time > $pd_rise} {
            return $time
        }
        set previous $high
    }
    error "the power-down pin never falls after $pd_rise"
}

# rising comparator clock edges between two times
proc wake::clock_edges {rows from to} {
    set count 0
    set previous 1
    foreach row $rows {
        lassign $row time clock
        set high [expr {$clock > 0.5}]
        if {$high && !$previous && $time > $from && $time < $to} {
            incr count
        }
        set previous $high
    }
    return $count
}

# The quiet code is the second strobe before power-down, after the settling conversion. The first
# valid conversion's twelve windows lie between 13 and 1 clock periods before its strobe. The
# analog settling is read at the windows too, because between them every DAC step kicks VREF by
# more than 0.5 mV: settle time runs from release to the first window after which every window up
# to the first valid strobe stays within the bound.
proc wake::figures {rows conditions bound} {
    set period [conditions::get $conditions period]
    set pd_rise [conditions::get $conditions pd_rise]
    set static [conditions::get $conditions static_vref]
    set level [conditions::get $conditions decision_level]

    set release [wake::release [lmap row $rows {list [lindex $row 0] [lindex $row 7]}] $pd_rise]
    set before {}
    set during {}
    set after {}
    foreach strobe [strobes::find [lmap row $rows {lrange $row 0 2}]] {
        set rise [lindex $strobe 0]
        if {$rise < $pd_rise} {
            lappend before $strobe
        } elseif {$rise < $release} {
            lappend during $strobe
        } else {
            lappend after $strobe
        }
    }
    if {[llength $before] != 2} {
        error "[llength $before] strobes before power-down, expected the settling and the quiet conversion"
    }
    if {[llength $during] > 0} {
        error "[llength $during] strobes while powered down"
    }
    if {[llength $after] == 0} {
        error "no strobe after release"
    }
    set quiet [lindex $before 1 2]
    lassign [lindex $after 0] first_rise width first
    if {$quiet eq {} || $first eq {}} {
        error "a strobe carries no readable code"
    }

    set clock_rows [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
    set stray [wake::clock_edges $clock_rows [expr {$pd_rise + $period}] $release]
    if {$stray > 0} {
        error "$stray comparator clock edges while powered down"
    }

    set window_rows [lmap row $rows {lassign $row time code valid clock vref xp xn; list $time $clock $vref $xp $xn}]
    set windows [dc::windows $window_rows $static $level $release [expr {$first_rise - $period}]]
    set first_windows [lmap window $windows {
        if {[lindex $window 0] < $first_rise - 13.0 * $period} continue
        set window
    }]
    if {[llength $first_windows] != 12} {
        error "the first valid conversion has [llength $first_windows] comparator windows, not 12"
    }
    set vref_error [dc::worst $first_windows]

    set settle {}
    foreach window $windows {
        lassign $window start worst
        if {$worst > $bound} {
            set settle {}
        } elseif {$settle eq {}} {
            set settle $start
        }
    }
    if {$settle eq {}} {
        error "VREF is not within [expr {1000.0 * $bound}] mV at the last window before the first valid strobe"
    }

    return [dict create quiet_code $quiet first_code $first \
        wake_us [expr {1e6 * ($first_rise - $release)}] \
        settle_us [expr {1e6 * ($settle - $release)}] \
        margin_us [expr {1e6 * ([lindex $first_windows 0 0] - $settle)}] \
        vref_error_mv [expr {1000.0 * $vref_error}] \
        code_error_lsb [expr {abs($first - $quiet)}]]
}
