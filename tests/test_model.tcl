#!/usr/bin/env tclsh
# tests of the model's parameter measurements: clean group steps, vref errors and input transfer

package require tcltest
namespace import tcltest::*
configure -verbose {error}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts lib model.tcl]
set work [file join [tcltest::temporaryDirectory] model_cases]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

set lsb 1.4e-3
set ideal [lmap step [weights::ideal_steps] {expr {$step * $lsb}}]
set pattern {1 0 0 1 0 0 1 0 0 0 0}
set large {1 1 1 1 1 0 1 0 1 1 0}
set middle {1 1 0 0 1 0 1 0 0 1 1}
set levels {0.65 0.325}

# a dac_weights run folder whose rows carry the given vref errors on the given steps;
# error_before and error_after are lists of 22, p rows then n rows
proc make_run {name steps_p steps_n error_before error_after {residues {}}} {
    global work pattern large middle levels
    set folder [file join $work $name]
    file mkdir $folder
    set complement [lmap decision $pattern {expr {!$decision}}]
    set states_a [model::on_vref $pattern $steps_p $steps_n]
    set states_b [model::on_vref $complement $steps_p $steps_n]
    set step_rows {}
    set vref_rows {}
    foreach side {p n} offset {0 11} {
        for {set k 0} {$k < 11} {incr k} {
            set row [expr {$k + $offset}]
            set in_a [expr {[lindex $pattern $k] == ($side eq "p")}]
            set states [expr {$in_a ? $states_a : $states_b}]
            set before_error [lindex $error_before $row]
            set after_error [lindex $error_after $row]
            set step [lindex [expr {$side eq "p" ? $steps_p : $steps_n}] $k]
            set sign [expr {$side eq "p" ? -1.0 : 1.0}]
            set before [expr {0.01 + $before_error * [lindex $states $k] / 0.8}]
            set after [expr {0.01 + $sign * $step + $after_error * [lindex $states [expr {$k + 1}]] / 0.8}]
            lappend step_rows "$row $before $after"
            lappend vref_rows "$row $before_error $after_error"
        }
    }
    write_lines [file join $folder steps.txt] $step_rows
    write_lines [file join $folder vref.txt] $vref_rows
    write_lines [file join $folder conditions.txt] [list "pattern $pattern" "large_pattern $large" \
        "middle_pattern $middle" "levels $levels"]
    write_lines [file join $folder residue.txt] $residues
    return $folder
}

# residue row of a forced conversion at +-90 or +-45 % for a known transfer and vref error
proc residue_row {input gain cubic offset error steps_p steps_n} {
    global large middle levels
    set pattern [expr {abs(abs($input) - [lindex $levels 0]) < 1e-9 ? $large : $middle}]
    set decisions [expr {$input > 0 ? $pattern : [lmap decision $pattern {expr {!$decision}}]}]
    set taken 0.0
    foreach decision $decisions step_p $steps_p step_n $steps_n {
        set taken [expr {$decision ? $taken - $step_p : $taken + $step_n}]
    }
    set on [lindex [model::on_vref $decisions $steps_p $steps_n] end]
    set held [expr {$gain * $input + $cubic * $input ** 3 + $offset}]
    return "$input [expr {$held + $taken + $error * $on / 0.8}] $error"
}

set zeros [lrepeat 22 0.0]
set errors_before {}
set errors_after {}
for {set row 0} {$row < 22} {incr row} {
    lappend errors_before [expr {-2e-5 * ($row % 5)}]
    lappend errors_after [expr {3e-5 * (1 + $row % 7)}]
}

# group steps
# 1 when every clean step of the run equals its ideal step within 1 nV
proc steps_match {folder} {
    global ideal
    set steps [model::reference_steps $folder]
    set result {}
    foreach read [concat [dict get $steps step_p] [dict get $steps step_n]] step [concat $ideal $ideal] {
        lappend result [near $read $step 1e-9]
    }
    lsort -unique $result
}

test steps-ideal {with no vref error the steps are read as they are} -body {
    steps_match [make_run ideal $ideal $ideal $zeros $zeros]
} -result 1

test steps-vref {the vref error on the plates still on vref is taken out of each step} -body {
    steps_match [make_run vref $ideal $ideal $errors_before $errors_after]
} -result 1

test steps-vref-kept {the error after each step is kept for its side, and the first as the mean} -body {
    set steps [model::reference_steps [make_run kept $ideal $ideal $errors_before $errors_after]]
    list [near [lindex [dict get $steps vref_p] 3] [lindex $errors_after 3]] \
        [near [lindex [dict get $steps vref_n] 3] [lindex $errors_after 14]] \
        [near [dict get $steps vref_first] [expr {([lindex $errors_before 0] + [lindex $errors_before 11]) / 2.0}]]
} -result {1 1 1}

test steps-m12-correction {0.1 mV on vref after the m12 step makes it read 33.6 uV large} -body {
    # after the p m12 step in conversion a the n side keeps 192 LSB more on vref than the p side
    set after [lreplace $zeros 0 0 1e-4]
    set steps [model::reference_steps [make_run m12 $ideal $ideal $zeros $after]]
    lassign [weights::read_steps [file join $work m12 steps.txt]] raw_p raw_n
    near [expr {[lindex $raw_p 0] - [lindex [dict get $steps step_p] 0]}] 33.6e-6 1e-12
} -result 1

test steps-garbled {a garbled vref row fails} -body {
    set folder [make_run garbled $ideal $ideal $zeros $zeros]
    write_lines [file join $folder vref.txt] [lreplace [files::lines [file join $folder vref.txt] x] 4 4 "4 x 0"]
    model::reference_steps $folder
} -returnCodes error -match glob -result {unreadable vref error row*}

test steps-short {a vref file short of 22 rows fails} -body {
    set folder [make_run short $ideal $ideal $zeros $zeros]
    write_lines [file join $folder vref.txt] [lrange [files::lines [file join $folder vref.txt] x] 0 20]
    model::reference_steps $folder
} -returnCodes error -match glob -result {expected 22 vref error rows*}

test steps-missing {a missing vref file fails} -body {
    set folder [make_run missing $ideal $ideal $zeros $zeros]
    file delete [file join $folder vref.txt]
    model::reference_steps $folder
} -returnCodes error -match glob -result {no vref error file*}

# input transfer
proc transfer_rows {gain cubic offset} {
    global ideal
    set rows {}
    foreach input {0.65 -0.65 0.325 -0.325} error {-3e-5 5e-5 2e-5 -1e-5} {
        lappend rows [residue_row $input $gain $cubic $offset $error $ideal $ideal]
    }
    return $rows
}
set rows [transfer_rows 0.9965 -0.02 2e-4]

test transfer-known {a known gain, cubic term, offset and vref error are recovered} -body {
    set folder [make_run transfer $ideal $ideal $zeros $zeros $rows]
    lassign [model::input_transfer $folder $ideal $ideal] gain cubic offset
    list [near $gain 0.9965 1e-9] [near $cubic -0.02 1e-9] [near $offset 2e-4 1e-12]
} -result {1 1 1}

test transfer-order {the rows may come in any order} -body {
    set folder [make_run order $ideal $ideal $zeros $zeros [lreverse $rows]]
    lassign [model::input_transfer $folder $ideal $ideal] gain cubic offset
    list [near $gain 0.9965 1e-9] [near $cubic -0.02 1e-9] [near $offset 2e-4 1e-12]
} -result {1 1 1}

test transfer-half {a gain of one half is not read as one} -body {
    set folder [make_run half $ideal $ideal $zeros $zeros [transfer_rows 0.5 0 0]]
    near [lindex [model::input_transfer $folder $ideal $ideal] 0] 0.5 1e-9
} -result 1

test transfer-cubic-sign {a cubic term of +0.02 is not read as -0.02} -body {
    set folder [make_run cubic $ideal $ideal $zeros $zeros [transfer_rows 0.9965 0.02 0]]
    near [lindex [model::input_transfer $folder $ideal $ideal] 1] 0.02 1e-9
} -result 1

test transfer-same-sign {a level without its negative input fails} -body {
    set same [lreplace $rows 1 1 [residue_row 0.65 0.9965 -0.02 0 0 $ideal $ideal]]
    model::input_transfer [make_run sign $ideal $ideal $zeros $zeros $same] $ideal $ideal
} -returnCodes error -match glob -result {*one input at each of*}

test transfer-level {an input at neither level fails} -body {
    set stray [lreplace $rows 3 3 "-0.3 -0.29 0"]
    model::input_transfer [make_run level $ideal $ideal $zeros $zeros $stray] $ideal $ideal
} -returnCodes error -match glob -result {*at neither level*}

test transfer-garbled {a garbled residue row fails} -body {
    set garbled [lreplace $rows 1 1 "-0.65 nan 0"]
    model::input_transfer [make_run bad $ideal $ideal $zeros $zeros $garbled] $ideal $ideal
} -returnCodes error -match glob -result {unreadable residue row*}

test transfer-missing {a missing residue row fails} -body {
    model::input_transfer [make_run short $ideal $ideal $zeros $zeros [lrange $rows 0 2]] $ideal $ideal
} -returnCodes error -match glob -result {expected 4 residue rows*}

file delete -force $work
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
