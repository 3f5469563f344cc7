# dac weights and redundancy from measured group steps

source [file join [file dirname [info script]] files.tcl]

namespace eval weights {
    variable msb_decisions 6
}

proc weights::sum {values} {
    tcl::mathop::+ 0.0 {*}$values
}

# reads "index before after" rows, 22 of them: p groups for decisions 1 to 11, then n groups
proc weights::read_steps {path} {
    set rows [files::lines $path "step file"]
    if {[llength $rows] != 22} {
        error "expected 22 step rows in $path, found [llength $rows]"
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
        if {$index < 11} {
            lappend p [expr {$before - $after}]
        } else {
            lappend n [expr {$after - $before}]
        }
    }
    foreach step [concat $p $n] {
        if {$step <= 0} {
            error "a group step is not positive ($step V): switch or sign fault"
        }
    }
    return [list $p $n]
}

# weights in lsb of one side, with 1 LSB set so that the eleven steps span 511 LSB
proc weights::side_weights {steps} {
    set lsb [expr {[sum $steps] / 511.0}]
    set result {}
    foreach step $steps {
        lappend result [expr {2.0 * $step / $lsb}]
    }
    lappend result 1.0
    return $result
}

# least redundancy over msb-array decisions and greatest excess over binary lsb-array decisions
# differential full scale (peak, volts) from the steps of both sides
proc weights::full_scale {steps} {
    expr {([sum $steps] / 2.0) * 512.0 / 511.0}
}

proc weights::figures {steps_p steps_n} {
    variable msb_decisions
    set margin Inf
    set excess -Inf
    set ratio_error 0.0
    foreach steps [list $steps_p $steps_n] {
        set weights [side_weights $steps]
        for {set j 0} {$j < 11} {incr j} {
            set later [sum [lrange $weights [expr {$j + 1}] end]]
            set weight [lindex $weights $j]
            if {$j < $msb_decisions} {
                set margin [expr {min($margin, $later - $weight)}]
            } else {
                set excess [expr {max($excess, $weight - $later - 1.0)}]
            }
        }
        # l16 against m1: the bridge ratio k, ideally 1
        set error [expr {100.0 * (1.0 - [lindex $steps 6] / [lindex $steps 5])}]
        if {abs($error) > abs($ratio_error)} {
            set ratio_error $error
        }
    }
    set full_scale [expr {1000.0 * [full_scale [concat $steps_p $steps_n]]}]
    return [dict create msb_margin_lsb $margin lsb_excess_lsb $excess \
        lsb_ratio_error_pct $ratio_error full_scale_mv $full_scale]
}
