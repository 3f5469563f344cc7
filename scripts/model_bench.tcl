#!/usr/bin/env tclsh
# model bench: block runs at the corner, the model converting a -1 dBFS sine near nyquist, then the sine fit

source [file join [file dirname [info script]] lib model.tcl]

# coherent record: 4093 cycles in 8192 conversions, 999.3 kHz at 2 MS/s
set samples 8192
set cycles 4093
set level_db -1.0

if {[catch {
    set folder [blockruns::environment SIGNOFF_DIR]
    set parameters [file join $folder model.par]
    set values [model::parameters $parameters]
    set amplitude [expr {pow(10.0, $level_db / 20.0) * [model::full_scale $values]}]
    set image [model::compile $folder]
    set codes [file join $folder codes.txt]
    model::run $image $parameters $codes $samples cycles=$cycles amplitude=$amplitude
    set sndr [model::sndr $codes $cycles $samples]
} message]} {
    puts stderr "model: $message"
    exit 1
}
puts "model at $env(SIGNOFF_CORNER): group steps and the VREF error after each from dac_weights,\
conversions of the extracted array from the reference buffer; comparator noise estimated from\
.noise (comparator_noise), not simulated in transient; no comparator offset"
foreach name {input_gain input_cubic input_offset_v noise_low_v noise_high_v decision_ns vref_first_v track_fraction sampling_cap_f} {
    puts "parameter $name [dict get $values $name]"
}
puts [format "sndr_db = %.2f" $sndr]
