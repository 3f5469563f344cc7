# the real-number model: its parameters from block runs at the corner, and its runs in icarus

package require math::linearalgebra
source [file join [file dirname [info script]] blockruns.tcl]
source [file join [file dirname [info script]] conditions.tcl]

namespace eval model {
    variable root $blockruns::root
    variable vref 0.8
    # the model's sources, with the logic itself
    variable sources {rtl/adc_model.sv rtl/sar_logic.sv benches/model_tb.sv}
}

# block runs of this corner: group steps, the VREF error after each and the input gain, from
# conversions of the extracted array driven from the reference buffer; comparator noise from
# .noise, decision time and tracking
proc model::parameters {path} {
    variable vref
    set started [lmap name {dac_weights comparator_noise sampler} {blockruns::start $name}]
    lassign [blockruns::finish_all $started] weights noise sampler
    set steps [reference_steps [dict get $weights folder]]
    set transfer [input_transfer [dict get $weights folder] [dict get $steps step_p] [dict get $steps step_n]]

    # sampling capacitance a side: one MSB unit steps the top plate by vref Cu / C_T
    lassign [blockruns::mim_density] area perimeter
    set unit [expr {16.0 * $area + 16.0 * $perimeter}]
    set sampling_cap [expr {$vref * $unit / [lindex [dict get $steps step_p] 5]}]

    # the sampler bench returns the top plate to the input from about a full-scale swing
    set track_fraction [expr {[blockruns::figure $sampler track_error_lsb] / 512.0}]

    set values [dict create]
    foreach name {step_p step_n vref_p vref_n} {
        set index 0
        foreach value [dict get $steps $name] {
            dict set values ${name}_$index $value
            incr index
        }
    }
    dict set values vref_first_v [dict get $steps vref_first]
    dict set values noise_low_v [expr {1e-6 * [blockruns::figure $noise noise_cm050_uv]}]
    dict set values noise_high_v [expr {1e-6 * [blockruns::figure $noise noise_cm090_uv]}]
    dict set values decision_ns [blockruns::figure $noise decision_ns]
    dict set values track_fraction $track_fraction
    lassign $transfer gain cubic offset
    dict set values input_gain $gain
    dict set values input_cubic $cubic
    dict set values input_offset_v $offset
    dict set values sampling_cap_f $sampling_cap
    dict set values aperture_ns [blockruns::figure $sampler aperture_0_ns]
    dict set values temperature_k [expr {[blockruns::environment SIGNOFF_TEMP] + 273.15}]
    dict set values seed 1

    write_parameters $path $values
    return $values
}

# Gain, cubic term and offset from the sampled input to the top plates, from the forced
# conversions of +-90 and +-45 % of full scale: the differential left at their twelfth decision,
# less the steps taken and the VREF error on the plates still on VREF, fitted by least squares.
# They carry the sampling switch's charge and the charge that the top plate's voltage-dependent
# parasitics hold between the sampled voltage and the decisions, which steps read near zero input
# do not see.
proc model::input_transfer {folder steps_p steps_n} {
    variable vref
    set conditions [conditions::load [file join $folder conditions.txt]]
    set levels [conditions::get $conditions levels]
    if {[llength $levels] != 2} {
        error "the conditions give [llength $levels] input levels, expected 2"
    }
    set patterns {}
    foreach name {large_pattern middle_pattern} {
        set pattern [conditions::get $conditions $name]
        if {[llength $pattern] != 11} {
            error "the $name has [llength $pattern] decisions, expected 11"
        }
        lappend patterns $pattern
    }
    set rows [files::lines [file join $folder residue.txt] "residue file"]
    if {[llength $rows] != 4} {
        error "expected 4 residue rows in $folder, found [llength $rows]"
    }
    set inputs {}
    set held {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "unreadable residue row: $row"
        }
        foreach value $row {
            if {![finite $value]} {
                error "unreadable residue row: $row"
            }
        }
        lassign $row input residue error

        # the forced pattern of the level that the input stands at
        set pattern {}
        foreach level $levels candidate $patterns {
            if {abs(abs($input) - $level) <= 1e-6 * $level} {
                set pattern $candidate
            }
        }
        if {$pattern eq {}} {
            error "residue row input $input is at neither level {$levels}"
        }
        set decisions [expr {$input > 0 ? $pattern : [complement $pattern]}]

        # every step taken moves the differential as it moves the steps still on vref
        set states [on_vref $decisions $steps_p $steps_n]
        set on [lindex $states end]
        set taken [expr {$on - [lindex $states 0]}]
        lappend inputs $input
        lappend held [expr {$residue - $taken - $error * $on / $vref}]
    }
    foreach level $levels {
        foreach sign {1 -1} {
            if {[llength [lsearch -all -exact -real $inputs [expr {$sign * $level}]]] != 1} {
                error "the residue rows need one input at each of +-{$levels}, found {$inputs}"
            }
        }
    }

    # held = offset + gain x + cubic x^3
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    foreach x $inputs y $held {
        set basis [list 1.0 $x [expr {$x ** 3}]]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [math::linearalgebra::solveGauss $normal $right] offset gain cubic
    return [list $gain $cubic $offset]
}

proc model::complement {pattern} {
    lmap decision $pattern {expr {!$decision}}
}

proc model::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# differential sum of the steps still on VREF before each decision of a conversion, and after its last
proc model::on_vref {pattern steps_p steps_n} {
    set on [expr {[weights::sum $steps_p] - [weights::sum $steps_n]}]
    set result {}
    foreach decision $pattern step_p $steps_p step_n $steps_n {
        lappend result $on
        set on [expr {$decision ? $on - $step_p : $on + $step_n}]
    }
    lappend result $on
    return $result
}

# The dac_weights deck reads each step as the change of the top-plate differential between the
# decision before it and the decision after it, so a VREF error at those instants, acting on
# every plate still on VREF, is part of what it read. That part is taken out here, and the
# error after each step is kept for the model to apply at the decision that follows.
proc model::reference_steps {folder} {
    variable vref
    lassign [weights::read_steps [file join $folder steps.txt]] raw_p raw_n
    set errors [files::lines [file join $folder vref.txt] "vref error file"]
    if {[llength $errors] != 22} {
        error "expected 22 vref error rows in $folder, found [llength $errors]"
    }
    foreach row $errors {
        if {[llength $row] != 3 || ![finite [lindex $row 1]] || ![finite [lindex $row 2]]} {
            error "unreadable vref error row: $row"
        }
    }
    set pattern [conditions::get [conditions::load [file join $folder conditions.txt]] pattern]
    if {[llength $pattern] != 11} {
        error "the forced decision pattern has [llength $pattern] decisions, expected 11"
    }
    set complement [complement $pattern]

    # the states follow from the steps themselves, so a second pass takes them from the clean steps
    set clean_p $raw_p
    set clean_n $raw_n
    foreach pass {1 2} {
        set states_a [on_vref $pattern $clean_p $clean_n]
        set states_b [on_vref $complement $clean_p $clean_n]
        set result [dict create]
        for {set k 0} {$k < 11} {incr k} {
            foreach side {p n} offset {0 11} sign {1 -1} {
                lassign [lindex $errors [expr {$k + $offset}]] -> before after
                set in_a [expr {[lindex $pattern $k] == ($side eq "p")}]
                set states [expr {$in_a ? $states_a : $states_b}]
                set moved [expr {($before * [lindex $states $k]
                    - $after * [lindex $states [expr {$k + 1}]]) / $vref}]
                set raw [lindex [expr {$side eq "p" ? $raw_p : $raw_n}] $k]
                dict lappend result step_$side [expr {$raw - $sign * $moved}]
                dict lappend result vref_$side $after
            }
        }
        set clean_p [dict get $result step_p]
        set clean_n [dict get $result step_n]
    }
    set first_p [lindex [lindex $errors 0] 1]
    set first_n [lindex [lindex $errors 11] 1]
    dict set result vref_first [expr {($first_p + $first_n) / 2.0}]
    return $result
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

# the logic's clock gate is the kit's own cell, compiled from the kit's functional models
proc model::compile {folder} {
    variable root
    variable sources
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set image [file join $folder model.vvp]
    set files [lmap source $sources {file join $root $source}]
    set cells [file join $root rtl kit_cells.f]
    if {[catch {exec iverilog -g2012 -c $cells -o $image {*}$files} message]} {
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
