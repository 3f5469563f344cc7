# codes read at valid strobes from a sampled record of the converter outputs

source [file join [file dirname [info script]] files.tcl]

namespace eval strobes {}

# columns by name from a wrdata file written with wr_singlescale and wr_vecnames
proc strobes::read_record {path names} {
    set lines [files::lines $path record]
    set header [lindex $lines 0]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "record $path has no column $name"
        }
        lappend columns $index
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            error "unreadable record line: $line"
        }
        set row {}
        foreach index $columns {
            set value [lindex $line $index]
            if {![string is double -strict $value]} {
                error "unreadable record line: $line"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "record $path holds no samples"
    }
    return $rows
}

# strobes as {rise_time width code}, the code read half a strobe after the rise
proc strobes::find {rows} {
    set found {}
    set previous 0
    set rise {}
    foreach row $rows {
        lassign $row time code valid
        set high [expr {$valid > 0.5}]
        if {$high && !$previous} {
            set rise $time
            set code_at {}
        }
        if {$rise ne {} && $high && $code_at eq {} && $time >= $rise + 10e-9} {
            set code_at [expr {round($code)}]
        }
        if {!$high && $previous && $rise ne {}} {
            lappend found [list $rise [expr {$time - $rise}] $code_at]
            set rise {}
        }
        set previous $high
    }
    # a strobe still high when the record ends keeps its code, width unknown
    if {$rise ne {}} {
        lappend found [list $rise {} $code_at]
    }
    return $found
}

# codes of the expected slots, {} where the slot has no proper strobe, and the count of stray strobes
proc strobes::slots {found first period count} {
    set codes [lrepeat $count {}]
    set stray 0
    foreach strobe $found {
        lassign $strobe rise width code
        set slot [expr {round(($rise - $first) / (16.0 * $period))}]
        set offset [expr {abs($rise - $first - $slot * 16.0 * $period)}]
        set width_ok [expr {$width eq {} || abs($width - $period) < 0.1 * $period}]
        if {$slot < 0 || $slot >= $count || $offset > 0.1 * $period || !$width_ok
                || $code eq {} || [lindex $codes $slot] ne {}} {
            incr stray
            continue
        }
        lset codes $slot $code
    }
    return [list $codes $stray]
}
