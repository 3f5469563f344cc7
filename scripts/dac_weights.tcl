#!/usr/bin/env tclsh
# weight figures of the dac_weights and array_weights benches from the steps their decks wrote,
# and the steps' distance from the logic's weights

source [file join [file dirname [info script]] lib weights.tcl]

set folder [files::run_folder $argv]
set logic [file join [file dirname [info script]] .. rtl sar_logic.sv]
if {[catch {
    lassign [weights::read_steps [file join $folder steps.txt]] steps_p steps_n
    set figures [weights::figures $steps_p $steps_n]
    dict set figures weight_residual_lsb [weights::residual $steps_p $steps_n [weights::logic_weights $logic]]
} message]} {
    puts stderr "dac_weights: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
