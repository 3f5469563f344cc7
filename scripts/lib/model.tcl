# the real-number model: its parameters from block runs at the corner, and its runs in icarus

source [file join [file dirname [info script]] blockruns.tcl]

namespace eval model {
    variable root $blockruns::root
    variable vref 0.8
    # the model's sources, with the logic itself
    variable sources {rtl/adc_model.sv rtl/sar_logic.sv benches/model_tb.sv}
}

# block runs of this corner: weights of the extracted array, comparator noise from .noise,
# decision time, tracking and reference error
proc model::parameters {path} {
    variable vref
    set weights [blockruns::run dac_weights]
    lassign [weights::read_steps [file join [dict get $weights folder] steps.txt]] steps_p steps_n
    set noise [blockruns::run comparator_noise]
    set sampler [blockruns::run sampler]
    set kick [blockruns::run vref_kick]

    # sampling capacitance a side: one MSB unit steps the top plate by vref Cu / C_T
    lassign [blockruns::mim_density] area perimeter
    set unit [expr {16.0 * $area + 16.0 * $perimeter}]
    set sampling_cap [expr {$vref * $unit / [lindex $steps_p 5]}]

    # the sampler bench returns the top plate to the input from about a full-scale swing
    set track_fraction [expr {[blockruns::figure $sampler track_error_lsb] / 512.0}]

    set values [dict create]
    foreach step $steps_p index {0 1 2 3 4 5 6 7 8 9 10} {
        dict set values step_p_$index $step
    }
    foreach step $steps_n index {0 1 2 3 4 5 6 7 8 9 10} {
        dict set values step_n_$index $step
    }
    dict set values noise_low_v [expr {1e-6 * [blockruns::figure $noise noise_cm050_uv]}]
    dict set values noise_high_v [expr {1e-6 * [blockruns::figure $noise noise_cm090_uv]}]
    dict set values offset_v 0.0
    dict set values decision_ns [blockruns::figure $noise decision_ns]
    dict set values track_fraction $track_fraction
    dict set values hold_gain [blockruns::figure $sampler hold_gain]
    dict set values vref_error_v [expr {1e-3 * [blockruns::figure $kick vref_kick_mv]}]
    dict set values sampling_cap_f $sampling_cap
    dict set values temperature_k [expr {[blockruns::environment SIGNOFF_TEMP] + 273.15}]
    dict set values seed 1

    write_parameters $path $values
    return $values
}

proc model::write_parameters {path values} {
    set handle [open $path w]
    dict for {name value} $values {
        puts $handle "$name $value"
    }
    close $handle
}

proc model::read_parameters {path} {
    set values [dict create]
    foreach line [files::lines $path "parameter file"] {
        dict set values [lindex $line 0] [lindex $line 1]
    }
    return $values
}

# differential full scale (peak) of the weights, as the dac_weights measurement gives it
proc model::full_scale {values} {
    weights::full_scale [dict values [dict filter $values key step_*]]
}

# sndr of a record of codes, from the project's sine fit
proc model::sndr {codes cycles samples} {
    variable root
    set fit [exec tclsh [file join $root scripts sine_fit.tcl] $codes $cycles $samples]
    if {![regexp -line {^sndr_db = ([-+0-9.eE]+)$} $fit -> sndr]} {
        error "the sine fit of $codes printed no sndr_db"
    }
    return $sndr
}

proc model::compile {folder} {
    variable root
    variable sources
    set image [file join $folder model.vvp]
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $image {*}$files} message]} {
        error "iverilog: $message"
    }
    return $image
}

# runs the model; arguments are the testbench's plusargs without the plus
proc model::run {image parameters codes samples args} {
    set plusargs [list +parameters=$parameters +codes=$codes +samples=$samples]
    foreach argument $args {
        lappend plusargs +$argument
    }
    if {[catch {exec vvp -n $image {*}$plusargs} output]} {
        error "model run failed: $output"
    }
    if {[regexp -line {FATAL|fatal} $output]} {
        error "model run failed: $output"
    }
    set handle [open $codes r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != $samples} {
        error "model wrote [llength $lines] codes, expected $samples"
    }
    return $lines
}
