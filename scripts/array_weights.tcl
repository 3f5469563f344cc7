#!/usr/bin/env tclsh
# figures of the array_weights bench from the steps its deck wrote

source [file join [file dirname [info script]] lib weights.tcl]

set folder [files::run_folder $argv]
if {[catch {
    lassign [weights::read_steps [file join $folder steps.txt]] steps_p steps_n
    set figures [weights::figures $steps_p $steps_n]
} message]} {
    puts stderr "array_weights: $message"
    exit 1
}
foreach name {msb_margin_lsb lsb_excess_lsb lsb_ratio_error_pct} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
