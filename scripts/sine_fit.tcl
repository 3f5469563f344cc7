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
puts [format "samples = %d" [dict get $figures samples]]
puts [format "cycles = %d" [dict get $figures cycles]]
puts [format "amplitude_lsb = %.3f" [dict get $figures amplitude_lsb]]
puts [format "offset_code = %.3f" [dict get $figures offset_code]]
puts [format "input_dbfs = %.3f" [dict get $figures input_dbfs]]
puts [format "clipped_samples = %d" [dict get $figures clipped_samples]]
puts [format "noise_rms_lsb = %.4f" [dict get $figures noise_rms_lsb]]
puts [format "sndr_db = %.3f" [dict get $figures sndr_db]]
puts [format "enob_bits = %.3f" [dict get $figures enob_bits]]
