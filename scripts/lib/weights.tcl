# dac weights and redundancy from measured group steps

source [file join [file dirname [info script]] files.tcl]

namespace eval weights {
    # units a side, groups in the order they switch
    variable msb_units {12 8 4 3 2 1}
    variable lsb_units {16 8 4 2 1}
    variable bridge_units 3
    variable dummy_units 14
}

proc weights::sum {values} {
    tcl::mathop::+ 0.0 {*}$values
}

# the units of every group a side, msb array first
proc weights::units {} {
    variable msb_units
    variable lsb_units
    concat $msb_units $lsb_units
}

# ideal step of each group in LSB: through the bridge an msb unit moves the top plate as much as
# the whole lsb side (switched units, dummy and bridge) over the bridge
proc weights::ideal_steps {} {
    variable msb_units
    variable lsb_units
    variable bridge_units
    variable dummy_units
    set ratio [expr {([sum $lsb_units] + $dummy_units + $bridge_units) / $bridge_units}]
    concat [lmap units $msb_units {expr {$ratio * $units}}] $lsb_units
}

proc weights::groups {} {
    variable msb_units
    variable lsb_units
    expr {[llength $msb_units] + [llength $lsb_units]}
}

# one side's steps must be one positive number for each group
proc weights::check_side {steps} {
    if {[llength $steps] != [groups]} {
        error "expected [groups] group steps a side, found [llength $steps]"
    }
    foreach step $steps {
        if {![string is double -strict $step]} {
            error "unreadable group step: $step"
        }
        if {!($step > 0 && $step < Inf)} {
            error "a group step is not positive ($step V): switch or sign fault"
        }
    }
}

# reads "index before after" rows, one for each group of the p side in switching order, then the n side
proc weights::read_steps {path} {
    set count [expr {2 * [groups]}]
    set rows [files::lines $path "step file"]
    if {[llength $rows] != $count} {
        error "expected $count step rows in $path, found [llength $rows]"
    }
    set p {}
    set n {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "unreadable step row: $row"
        }
        lassign $row index before after
        foreach value [list $index $before $after] {
            if {![string is double -strict $value]} {
                error "unreadable step row: $row"
            }
        }
        # p plates fall and lower v(topp) - v(topn), n plates raise it
        if {$index < [groups]} {
            lappend p [expr {$before - $after}]
        } else {
            lappend n [expr {$after - $before}]
        }
    }
    check_side $p
    check_side $n
    return [list $p $n]
}

# 1 LSB of one side: its eleven steps span 511 LSB
proc weights::lsb {steps} {
    expr {[sum $steps] / 511.0}
}

proc weights::side_weights {steps} {
    set lsb [lsb $steps]
    set result {}
    foreach step $steps {
        lappend result [expr {2.0 * $step / $lsb}]
    }
    lappend result 1.0
    return $result
}

# largest distance of an msb group's step from its share of the m12 step, in lsb of the side
proc weights::share_error {steps} {
    variable msb_units
    set unit_step [expr {double([lindex $steps 0]) / [lindex $msb_units 0]}]
    set lsb [lsb $steps]
    set worst 0.0
    foreach step [lrange $steps 1 [llength $msb_units]-1] units [lrange $msb_units 1 end] {
        set worst [expr {max($worst, abs($step - $units * $unit_step) / $lsb)}]
    }
    return $worst
}

# differential full scale (peak, volts) from the steps of both sides
proc weights::full_scale {steps} {
    expr {([sum $steps] / 2.0) * 512.0 / 511.0}
}

# least redundancy over msb-array decisions, greatest excess over binary lsb-array decisions,
# bridge ratio error, worst msb share error and full scale
proc weights::figures {steps_p steps_n} {
    variable msb_units
    variable lsb_units
    variable bridge_units
    variable dummy_units
    check_side $steps_p
    check_side $steps_n

    # l16 against m1 through the bridge: the ratio k, ideally 1
    set lsb_array [expr {[sum $lsb_units] + $dummy_units + $bridge_units}]
    set l16_per_m1 [expr {[lindex $lsb_units 0] * $bridge_units / $lsb_array / [lindex $msb_units end]}]

    set margin Inf
    set excess -Inf
    set ratio_error 0.0
    set share 0.0
    foreach steps [list $steps_p $steps_n] {
        set weights [side_weights $steps]
        for {set j 0} {$j < [groups]} {incr j} {
            set later [sum [lrange $weights [expr {$j + 1}] end]]
            set weight [lindex $weights $j]
            if {$j < [llength $msb_units]} {
                set margin [expr {min($margin, $later - $weight)}]
            } else {
                set excess [expr {max($excess, $weight - $later - 1.0)}]
            }
        }
        set m1 [lindex $steps [llength $msb_units]-1]
        set l16 [lindex $steps [llength $msb_units]]
        set error [expr {100.0 * (1.0 - $l16 / $m1 / $l16_per_m1)}]
        if {abs($error) > abs($ratio_error)} {
            set ratio_error $error
        }
        set share [expr {max($share, [share_error $steps])}]
    }
    set full_scale [expr {1000.0 * [full_scale [concat $steps_p $steps_n]]}]
    return [dict create msb_margin_lsb $margin lsb_excess_lsb $excess \
        lsb_ratio_error_pct $ratio_error full_scale_mv $full_scale msb_share_error_lsb $share]
}

# least-squares fit of one side's steps to the weights of decisions 1 to 11: a decision's weight
# is twice its step in LSB, so the fitted LSB is 2 sum(w s) / sum(w w); returns the LSB and the
# distance of each step from its weight in that LSB
proc weights::fit {steps weights} {
    if {[llength $weights] != [llength $steps]} {
        error "[llength $weights] weights for [llength $steps] steps"
    }
    set products 0.0
    set squares 0.0
    foreach step $steps weight $weights {
        set products [expr {$products + 2.0 * $weight * $step}]
        set squares [expr {$squares + double($weight) * $weight}]
    }
    set lsb [expr {$products / $squares}]
    set distances [lmap step $steps weight $weights {expr {2.0 * $step / $lsb - $weight}}]
    return [list $lsb $distances]
}

# largest distance over both sides
proc weights::residual {steps_p steps_n weights} {
    set worst 0.0
    foreach steps [list $steps_p $steps_n] {
        lassign [fit $steps $weights] lsb distances
        foreach distance $distances {
            set worst [expr {max($worst, abs($distance))}]
        }
    }
    return $worst
}

# integer weights of decisions 1 to 11 with the smallest residual over both sides: each of the
# first five weights is tried at its binary value and one either side, the rest stay binary
proc weights::integer_fit {steps_p steps_n} {
    set binary [lmap step [ideal_steps] {expr {int(round(2 * $step))}}]
    set candidates [list {}]
    foreach weight [lrange $binary 0 4] {
        set next {}
        foreach head $candidates {
            foreach offset {-1 0 1} {
                lappend next [concat $head [expr {$weight + $offset}]]
            }
        }
        set candidates $next
    }
    set best {}
    foreach head $candidates {
        set weights [concat $head [lrange $binary 5 end]]
        set residual [residual $steps_p $steps_n $weights]
        if {$best eq {} || $residual < $least} {
            set best $weights
            set least $residual
        }
    }
    return $best
}

# the logic's correction weights of decisions 1 to 12, read from its WEIGHTS constant
proc weights::logic_weights {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {WEIGHTS\s*=\s*\{([^;]*)\}\s*;} $text -> body]} {
        error "$path holds no WEIGHTS constant"
    }
    set values [lmap {-> value} [regexp -all -inline {'d([0-9]+)} $body] {set value}]
    if {[llength $values] != [groups] + 1 || [lindex $values end] != 1} {
        error "WEIGHTS in $path is not [expr {[groups] + 1}] weights ending in 1: $values"
    }
    return [lrange $values 0 end-1]
}
