#!/usr/bin/env tclsh
# moving-input agreement: the converter on transistors converting a sine near nyquist, and the
# model fed the pin voltages of that run, code by code at the same corner

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib strobes.tcl]
source [file join [file dirname [info script]] lib conditions.tcl]

set conversions 10

if {[catch {
    set folder [blockruns::environment SIGNOFF_DIR]

    # transistors; the first strobe is the settling conversion
    set run [blockruns::run agreement_sine]
    set deck [dict get $run folder]
    set conditions [conditions::load [file join $deck conditions.txt]]
    set rows [strobes::read_record [file join $deck codes.txt] {time code valid}]
    lassign [strobes::slots [strobes::find $rows] [conditions::get $conditions first_strobe] \
        [conditions::get $conditions period] [expr {$conversions + 1}]] slots stray
    set transistor [lrange $slots 1 end]
    if {$stray > 0 || [lsearch -exact $transistor {}] >= 0} {
        error "the transistor run gave codes {$transistor} and $stray strobes off their slots"
    }

    # the pins as the testbench reads them: seconds, vinp, vinn
    set pins [file join $folder pins.txt]
    set handle [open $pins w]
    foreach row [strobes::read_record [file join $deck pins.txt] {time v(vinp) v(vinn)}] {
        puts $handle [join $row " "]
    }
    close $handle

    # model, on block runs of the same corner, clocked and released as the transistor run
    set parameters [file join $folder model.par]
    set values [model::parameters $parameters]
    set image [model::compile $folder]
    set timing {}
    foreach {argument name} {clock_ns clock power_up_ns power_up release_ns release} {
        lappend timing $argument=[expr {1e9 * [conditions::get $conditions $name]}]
    }
    set modelled [model::run $image $parameters [file join $folder model_codes.txt] $conversions \
        pins=$pins settling=1 {*}$timing]
} message]} {
    puts stderr "moving_agreement: $message"
    exit 1
}

set worst 0
set index 1
foreach code $transistor other $modelled {
    puts [format "conversion %2d: transistors %4d, model %4d" $index $code $other]
    set worst [expr {max($worst, abs($code - $other))}]
    incr index
}
puts "model at $env(SIGNOFF_CORNER): the pin voltages of the transistor run, sampled\
[format %.3f [dict get $values aperture_ns]] ns after the clock pin's edge (sampler bench)"
puts "code_diff_lsb = $worst"
