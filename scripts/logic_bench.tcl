#!/usr/bin/env tclsh
# logic bench: sar_logic inside the model with ideal parameters, with its reset and power-down tests

source [file join [file dirname [info script]] lib files.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sources {rtl/adc_model.sv rtl/sar_logic.sv tests/logic_bench.sv}

# The full scale (differential, volts) is 0.75 rather than the nominal one because 0.75 / 512 is
# an exact binary fraction. Every step and every threshold input is then free of rounding.
set full_scale 0.75

# the logic's correction weights, typed again, and ideal steps of half a weight a side
set weights {384 256 128 96 64 32 32 16 8 4 2 1}
set steps [lmap weight [lrange $weights 0 end-1] {expr {$weight / 2.0}}]

proc ideal_parameters {path full_scale steps} {
    set lsb [expr {$full_scale / 512.0}]
    set handle [open $path w]
    foreach side {p n} {
        set index 0
        foreach step $steps {
            puts $handle "step_${side}_$index [expr {$step * $lsb}]"
            puts $handle "vref_${side}_$index 0.0"
            incr index
        }
    }

    # ideal sampler, comparator and reference
    # The temperature is 0 K because any kT/C noise would pick the side of an input on a threshold.
    foreach {name value} {
        noise_low_v 0.0 noise_high_v 0.0 decision_ns 1.0 vref_first_v 0.0
        track_fraction 0.0 input_gain 1.0 input_cubic 0.0 input_offset_v 0.0 sampling_cap_f 1e-12 temperature_k 0.0
        aperture_ns 0.0 seed 1
    } {
        puts $handle "$name $value"
    }
    close $handle
}

if {[catch {
    set folder [file normalize [files::run_folder $argv]]
    file mkdir $folder
    set parameters [file join $folder ideal.par]
    ideal_parameters $parameters $full_scale $steps

    # the clock gate is the kit's cell, from the kit's functional models
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set image [file join $folder logic_bench.vvp]
    set files [lmap source $sources {file join $root $source}]
    set cells [file join $root rtl kit_cells.f]
    if {[catch {exec iverilog -g2012 -c $cells -o $image {*}$files >& [file join $folder iverilog.log]}]} {
        error "iverilog failed (see [file join $folder iverilog.log])"
    }

    set log [file join $folder logic_bench.log]
    if {[catch {exec vvp -n $image +parameters=$parameters +full_scale=$full_scale >& $log}]} {
        error "vvp failed (see $log)"
    }
    set output [join [files::lines $log "bench log"] \n]
    if {[regexp -line {FATAL|fatal} $output]} {
        error "the bench stopped (see $log)"
    }
} message]} {
    puts stderr "logic: $message"
    exit 1
}

set figures {}
foreach name {failures unknown_outputs} {
    if {[regexp -all -line "^$name = \[0-9\]+\$" $output] != 1} {
        puts stderr "logic: the bench printed no single $name line (see $log)"
        exit 1
    }
    regexp -line "^$name = (\[0-9\]+)\$" $output -> value
    lappend figures "$name = $value"
}

foreach line [split $output \n] {
    if {[string match FAIL* $line]} {
        puts stderr $line
    }
}
puts [join $figures \n]
