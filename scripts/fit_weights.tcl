#!/usr/bin/env tclsh
# integer weights for the logic's correction sum, fitted to the group steps of a dac_weights run

source [file join [file dirname [info script]] lib weights.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: fit_weights.tcl DAC_WEIGHTS_RUN_FOLDER"
    exit 2
}
if {[catch {
    lassign [weights::read_steps [file join [lindex $argv 0] steps.txt]] steps_p steps_n
    set weights [weights::integer_fit $steps_p $steps_n]
    set residual [weights::residual $steps_p $steps_n $weights]
} message]} {
    puts stderr "fit_weights: $message"
    exit 1
}
puts "weights of decisions 1 to 12: [concat $weights 1]"
puts [format "residual_lsb = %.3f" $residual]
