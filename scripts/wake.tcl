#!/usr/bin/env tclsh
# figures of the wake bench from the record and conditions its deck wrote

source [file join [file dirname [info script]] lib wake.tcl]

set folder [files::run_folder $argv]
if {[catch {
    set rows [strobes::read_record [file join $folder codes.txt] {time code valid clkc vref xp xn pd}]
    set conditions [conditions::load [file join $folder conditions.txt]]
    set figures [wake::figures $rows $conditions 0.5e-3]
    set seconds [files::analysis_time $folder]
} message]} {
    puts stderr "wake: $message"
    exit 1
}
puts "wake codes: quiet [dict get $figures quiet_code], first valid after release [dict get $figures first_code]"
puts [format "wake_us = %.3f" [dict get $figures wake_us]]
puts [format "settle_us = %.3f" [dict get $figures settle_us]]
puts [format "margin_us = %.3f" [dict get $figures margin_us]]
puts [format "vref_error_mv = %.3f" [dict get $figures vref_error_mv]]
puts [format "code_error_lsb = %d" [dict get $figures code_error_lsb]]
puts [format "analysis_time_s = %.1f" $seconds]
