#!/usr/bin/env tclsh
# linearity from the code density: code_density.tcl CODES_FILE [sine|ramp [EXPECTED_SAMPLES]]

source [file join [file dirname [info script]] lib density.tcl]

if {[catch {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        error "usage: code_density.tcl CODES_FILE \[sine|ramp \[EXPECTED_SAMPLES\]\]"
    }
    lassign $argv path stimulus expected
    if {$stimulus eq {}} {
        set stimulus sine
    }
    if {$expected ne {}} {
        if {![regexp {^[0-9]+$} $expected]} {
            error "expected samples must be a whole number, not \"$expected\""
        }
        scan $expected %d expected
    }
    set codes [sinefit::read_codes $path $expected]
    set figures [density::figures $codes $stimulus]
} message]} {
    puts stderr "code_density: $message"
    exit 1
}
puts [format "samples = %d" [llength $codes]]
foreach {name form} {hits_per_code %.1f dnl_max_lsb %.3f dnl_max_code %d dnl_min_lsb %.3f dnl_min_code %d
        inl_max_lsb %.3f inl_max_code %d missing_codes %d} {
    puts [format "%s = $form" $name [dict get $figures $name]]
}
