# figures of the dc bench: bad conversions, line fit and gain error

source [file join [file dirname [info script]] strobes.tcl]
source [file join [file dirname [info script]] linefit.tcl]
source [file join [file dirname [info script]] conditions.tcl]

namespace eval dc {}

# slot 0 is the settling conversion, slots 1 to 6 hold the inputs in rising order
proc dc::figures {rows conditions} {
    set first [conditions::get $conditions first_strobe]
    set period [conditions::get $conditions period]
    set vref [conditions::get $conditions vref]
    set inputs [conditions::get $conditions input]
    if {[llength $inputs] != 6} {
        error "dc needs six inputs, found [llength $inputs]"
    }
    lassign [strobes::slots [strobes::find $rows] $first $period 7] codes stray
    set bad $stray
    set previous {}
    set fit_inputs {}
    set fit_codes {}
    foreach input $inputs code [lrange $codes 1 end] {
        if {$code eq {}} {
            incr bad
            continue
        }
        if {$code <= 0 || $code >= 1023 || ($previous ne {} && $code <= $previous)} {
            incr bad
        }
        set previous $code
        lappend fit_inputs $input
        lappend fit_codes $code
    }
    set result [dict create bad_conversions $bad codes [lrange $codes 1 end]]
    # a line through a wrong or missing code would hide it, so none is fitted then
    if {$bad > 0} {
        return $result
    }
    lassign [linefit::fit $fit_inputs $fit_codes] slope offset worst
    # fitted full scale (peak, differential) against vref
    set full_scale [expr {512.0 / $slope}]
    dict set result inl_lsb $worst
    dict set result gain_error_pct [expr {100.0 * ($full_scale / $vref - 1.0)}]
    dict set result fitted_full_scale_mv [expr {1000.0 * $full_scale}]
    return $result
}

# largest vref error at the comparator's clock edges between two times, against its static value
proc dc::vref_error {rows static from to} {
    set worst {}
    set previous 1
    foreach row $rows {
        lassign $row time clock vref
        set high [expr {$clock > 0.5}]
        if {$high && !$previous && $time >= $from && $time <= $to} {
            set error [expr {abs($vref - $static)}]
            if {$worst eq {} || $error > $worst} {
                set worst $error
            }
        }
        set previous $high
    }
    if {$worst eq {}} {
        error "no comparator clock edge between $from and $to"
    }
    return $worst
}
