#!/usr/bin/env tclsh
# sndr of a coherent sine record: sine_fit.tcl CODES_FILE CYCLES [EXPECTED_SAMPLES]

source [file join [file dirname [info script]] lib sinefit.tcl]

if {[catch {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: sine_fit.tcl CODES_FILE CYCLES \[EXPECTED_SAMPLES\]"
    }
    lassign $argv path cycles expected
    # scan as decimal because Tcl reads a leading zero as octal
    foreach {name value} [list cycles $cycles "expected samples" $expected] {
        if {$value ne {} && ![regexp {^[0-9]+$} $value]} {
            error "$name must be a whole number, not \"$value\""
        }
    }
    scan $cycles %d cycles
    if {$expected ne {}} {
        scan $expected %d expected
    }
    set figures [sinefit::fit [sinefit::read_codes $path $expected] $cycles]
} message]} {
    puts stderr "sine_fit: $message"
    exit 1
}
foreach {name form} {samples %d cycles %d amplitude_lsb %.3f offset_code %.3f input_dbfs %.3f
        clipped_samples %d noise_rms_lsb %.4f sndr_db %.3f enob_bits %.3f} {
    puts [format "%s = $form" $name [dict get $figures $name]]
}
