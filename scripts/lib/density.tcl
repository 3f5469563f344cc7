# dnl and inl from the code density of a sine or ramp record (IEEE 1241 histogram test)

source [file join [file dirname [info script]] sinefit.tcl]

namespace eval density {
    variable levels 1024
    variable minimum_hits 16
}

proc density::histogram {codes} {
    variable levels
    set counts [lrepeat $levels 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $levels} {
            error "code $code is outside 0 to [expr {$levels - 1}]"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    return $counts
}

# transition levels 1 to 1023 on an arbitrary scale, from the cumulative histogram
proc density::transitions {counts stimulus} {
    set total [tcl::mathop::+ {*}$counts]
    set pi [expr {acos(-1.0)}]
    set cumulative 0
    set result {}
    foreach count [lrange $counts 0 end-1] {
        incr cumulative $count
        set fraction [expr {double($cumulative) / $total}]
        switch -- $stimulus {
            sine {lappend result [expr {-cos($pi * $fraction)}]}
            ramp {lappend result $fraction}
            default {error "stimulus must be sine or ramp, not \"$stimulus\""}
        }
    }
    return $result
}

# widths of codes 1 to 1022 against their mean; inl is end-point, taken at each code's upper edge
proc density::figures {codes stimulus {minimum {}}} {
    variable levels
    variable minimum_hits
    if {$minimum eq {}} {
        set minimum $minimum_hits
    }
    if {$stimulus ni {sine ramp}} {
        error "stimulus must be sine or ramp, not \"$stimulus\""
    }
    set counts [histogram $codes]
    set last [expr {$levels - 1}]

    # the stimulus must overdrive both ends
    if {[lindex $counts 0] == 0 || [lindex $counts $last] == 0} {
        error "the record never reaches code 0 or code $last, so the stimulus does not overdrive both ends"
    }
    set inner [tcl::mathop::+ {*}[lrange $counts 1 end-1]]
    set hits_per_code [expr {double($inner) / ($levels - 2)}]
    if {$hits_per_code < $minimum} {
        error [format "%.1f hits per code is too few, at least %d are needed" $hits_per_code $minimum]
    }

    set edges [transitions $counts $stimulus]
    set mean_width [expr {([lindex $edges end] - [lindex $edges 0]) / ($levels - 2)}]
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    for {set code 1} {$code < $last} {incr code} {
        set width [expr {[lindex $edges $code] - [lindex $edges $code-1]}]
        set value [expr {$width / $mean_width - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
        if {[lindex $counts $code] == 0} {
            incr missing
        }
    }

    # extremes, the lower code wins a tie
    set figures [dict create hits_per_code $hits_per_code missing_codes $missing dnl $dnl inl $inl \
        dnl_max_code 1 dnl_min_code 1 inl_max_code 1 inl_signed_lsb [lindex $inl 0]]
    set dnl_max [lindex $dnl 0]
    set dnl_min [lindex $dnl 0]
    set inl_max [expr {abs([lindex $inl 0])}]
    set code 1
    foreach value $dnl error $inl {
        if {$value > $dnl_max} {
            set dnl_max $value
            dict set figures dnl_max_code $code
        }
        if {$value < $dnl_min} {
            set dnl_min $value
            dict set figures dnl_min_code $code
        }
        if {abs($error) > $inl_max} {
            set inl_max [expr {abs($error)}]
            dict set figures inl_max_code $code
            dict set figures inl_signed_lsb $error
        }
        incr code
    }
    dict set figures dnl_max_lsb $dnl_max
    dict set figures dnl_min_lsb $dnl_min
    dict set figures inl_max_lsb $inl_max
    return $figures
}
