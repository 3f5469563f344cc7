#!/usr/bin/env tclsh
# sndr of the converter on transistors for a -1 dBFS sine near nyquist, from pieces of the record
# run side by side, and of the model fed the pin voltages of the same pieces

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib strobes.tcl]
source [file join [file dirname [info script]] lib conditions.tcl]

set pieces 4
set samples 64
set cycles 31
set per_piece [expr {$samples / $pieces}]

if {[catch {
    set folder [blockruns::environment SIGNOFF_DIR]

    # transistor pieces and the model's block runs, all at once
    set started {}
    for {set piece 0} {$piece < $pieces} {incr piece} {
        lappend started [blockruns::start nyquist nyquist_$piece [dict create piece $piece]]
    }
    set parameters [file join $folder model.par]
    set failed [catch {model::parameters $parameters} values]
    set runs [blockruns::finish_all $started]
    if {$failed} {
        error $values
    }

    # the same model silent, as the transistors are in transient
    set silent_values $values
    foreach name {noise_low_v noise_high_v temperature_k} {
        dict set silent_values $name 0.0
    }
    set silent_parameters [file join $folder model_silent.par]
    model::write_parameters $silent_parameters $silent_values

    set transistor {}
    set modelled {}
    set silent {}
    set image [model::compile $folder]
    set piece 0
    foreach run $runs {
        set deck [dict get $run folder]
        set conditions [conditions::load [file join $deck conditions.txt]]
        if {[conditions::get $conditions piece] ne [list $piece $pieces]
                || [conditions::get $conditions record] ne [list $samples $cycles]} {
            error "piece $piece ran as [conditions::get $conditions piece] of\
                [conditions::get $conditions record]"
        }
        set rows [strobes::read_record [file join $deck codes.txt] {time code valid}]
        lassign [strobes::slots [strobes::find $rows] [conditions::get $conditions first_strobe] \
            [conditions::get $conditions period] $per_piece] codes stray
        if {$stray > 0 || [lsearch -exact $codes {}] >= 0} {
            error "piece $piece gave codes {$codes} and $stray strobes off their slots"
        }
        lappend transistor {*}$codes

        # the model on this piece's pins, clocked and released as the piece
        set pins [file join $deck model_pins.txt]
        set handle [open $pins w]
        foreach row [strobes::read_record [file join $deck pins.txt] {time v(vinp) v(vinn)}] {
            puts $handle [join $row " "]
        }
        close $handle
        set timing {}
        foreach {argument name} {clock_ns clock power_up_ns power_up release_ns release} {
            lappend timing $argument=[expr {1e9 * [conditions::get $conditions $name]}]
        }
        lappend modelled {*}[model::run $image $parameters [file join $deck model_codes.txt] \
            $per_piece pins=$pins settling=0 {*}$timing]
        lappend silent {*}[model::run $image $silent_parameters [file join $deck silent_codes.txt] \
            $per_piece pins=$pins settling=0 {*}$timing]
        incr piece
    }

    foreach {name record} [list transistor_codes.txt $transistor model_codes.txt $modelled \
            silent_codes.txt $silent] {
        set handle [open [file join $folder $name] w]
        puts $handle [join $record \n]
        close $handle
    }
    set sndr [model::sndr [file join $folder transistor_codes.txt] $cycles $samples]
    set model_sndr [model::sndr [file join $folder model_codes.txt] $cycles $samples]
    set silent_sndr [model::sndr [file join $folder silent_codes.txt] $cycles $samples]
} message]} {
    puts stderr "nyquist: $message"
    exit 1
}

set worst 0
set worst_silent 0
set index 0
foreach code $transistor other $modelled quiet $silent {
    puts [format "sample %2d: transistors %4d, model %4d, silent model %4d" $index $code $other $quiet]
    set worst [expr {max($worst, abs($code - $other))}]
    set worst_silent [expr {max($worst_silent, abs($code - $quiet))}]
    incr index
}
puts "$samples conversions of a -1 dBFS sine, $cycles cycles, as $pieces pieces of $per_piece after\
the wake-up; transistors at $env(SIGNOFF_CORNER), silent in transient, and the model on the same\
pins with the parameters of its block runs at this corner, with its noise (comparator noise\
estimated from .noise, kT/C) and without"
puts [format "model_sndr_db = %.2f" $model_sndr]
puts [format "silent_model_sndr_db = %.2f" $silent_sndr]
puts [format "code_diff_lsb = %d" $worst]
puts [format "silent_code_diff_lsb = %d" $worst_silent]
puts [format "sndr_db = %.2f" $sndr]
