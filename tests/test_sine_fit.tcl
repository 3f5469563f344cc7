#!/usr/bin/env tclsh
# tests of the sine fit and code density measurements

package require tcltest
namespace import tcltest::*
configure -verbose {error}

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts lib density.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

proc db {ratio} {
    expr {10.0 * log10($ratio)}
}

# input levels in codes, a coherent sine about mid-scale
proc sine_values {samples cycles amplitude {phase 0.3}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set index 0} {$index < $samples} {incr index} {
        lappend values [expr {511.5 + $amplitude * cos(2.0 * $pi * (($cycles * $index) % $samples) / $samples + $phase)}]
    }
    return $values
}

# transition k sits at k - 0.5 unless moved by the dict
proc quantize {values {moved {}}} {
    set codes {}
    foreach value $values {
        set code [expr {min(1023, max(0, round($value)))}]
        if {[dict size $moved] > 0} {
            while {$code < 1023 && $value >= [level $moved [expr {$code + 1}]]} {
                incr code
            }
            while {$code > 0 && $value < [level $moved $code]} {
                incr code -1
            }
        }
        lappend codes $code
    }
    return $codes
}

proc level {moved transition} {
    if {[dict exists $moved $transition]} {
        return [dict get $moved $transition]
    }
    expr {$transition - 0.5}
}

# sndr against the sine that was quantized, the offset error removed
proc true_sndr {codes values amplitude} {
    set errors [lmap code $codes value $values {expr {$code - $value}}]
    set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
    set power 0.0
    foreach error $errors {
        set power [expr {$power + ($error - $mean) ** 2}]
    }
    db [expr {$amplitude ** 2 / 2.0 / ($power / [llength $errors])}]
}

proc write_codes {name codes} {
    makeFile [join $codes \n] $name
}

# exit status, standard output and standard error of a script
proc run {script args} {
    set output [makeFile {} stdout.txt]
    set errors [makeFile {} stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::scripts $script] {*}$args > $output 2> $errors} message options]} {
        set status 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        }
    }
    list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in output"
    }
    return $value
}

# a -1 dBFS sine near nyquist, 4096 samples
set samples 4096
set cycles 1531
set amplitude [expr {0.891 * 512}]
set ideal_values [sine_values $samples $cycles $amplitude]
set ideal_codes [quantize $ideal_values]
set textbook [expr {6.02 * 10 + 1.76 - 1.0}]

# sine fit
test sine-ideal {an ideal quantizer at -1 dBFS gives the textbook sndr} -body {
    set figures [sinefit::fit $ideal_codes $cycles]
    list [near [dict get $figures sndr_db] $textbook 0.3] \
        [near [dict get $figures sndr_db] [true_sndr $ideal_codes $ideal_values $amplitude] 0.05] \
        [near [dict get $figures amplitude_lsb] $amplitude 0.05] \
        [near [dict get $figures offset_code] 511.5 0.01] \
        [near [dict get $figures input_dbfs] [expr {20 * log10(0.891)}] 0.01] \
        [near [dict get $figures enob_bits] [expr {($textbook - 1.76) / 6.02}] 0.05]
} -result {1 1 1 1 1 1}

test sine-half-amplitude {half the amplitude gives 6 dB less} -body {
    set values [sine_values $samples $cycles [expr {$amplitude / 2}]]
    set codes [quantize $values]
    set sndr [dict get [sinefit::fit $codes $cycles] sndr_db]
    list [near $sndr [expr {$textbook - 6.02}] 0.3] \
        [near $sndr [true_sndr $codes $values [expr {$amplitude / 2}]] 0.05]
} -result {1 1}

test sine-inverted {an inverted record has the same sndr and a positive amplitude} -body {
    set upright [sinefit::fit $ideal_codes $cycles]
    set inverted [sinefit::fit [lmap code $ideal_codes {expr {1023 - $code}}] $cycles]
    list [near [dict get $inverted sndr_db] [dict get $upright sndr_db] 1e-9] \
        [near [dict get $inverted amplitude_lsb] [dict get $upright amplitude_lsb] 1e-9] \
        [near [dict get $inverted offset_code] [expr {1023 - [dict get $upright offset_code]}] 1e-9]
} -result {1 1 1}

test sine-added-error {one code up on every eighth sample adds 7/64 LSB squared of noise} -body {
    set codes $ideal_codes
    for {set index 0} {$index < $samples} {incr index 8} {
        lset codes $index [expr {min(1023, [lindex $codes $index] + 1)}]
    }
    set sndr [dict get [sinefit::fit $codes $cycles] sndr_db]
    set expected [db [expr {$amplitude ** 2 / 2.0 / (1 / 12.0 + 7 / 64.0)}]]
    list [near $sndr $expected 0.3] [near $sndr [true_sndr $codes $ideal_values $amplitude] 0.05]
} -result {1 1}

test sine-wrong-cycles {a fit at the wrong cycle count finds no signal} -body {
    expr {[dict get [sinefit::fit $ideal_codes 1529] sndr_db] < 0}
} -result 1

test sine-common-factor {cycles sharing a factor with the samples fail} -body {
    sinefit::fit $ideal_codes 1530
} -returnCodes error -match glob -result {*not coherent*}

test sine-nyquist {cycles at nyquist or none fail} -body {
    list [catch {sinefit::fit $ideal_codes 2048}] [catch {sinefit::fit $ideal_codes 0}]
} -result {1 1}

test sine-flat {a flat record fails} -body {
    sinefit::fit [lrepeat $samples 512] $cycles
} -returnCodes error -match glob -result {*flat*}

test sine-script {the script prints the figures of the ideal record} -body {
    lassign [run sine_fit.tcl [write_codes sine_ideal.txt $ideal_codes] $cycles $samples] status output
    list $status [near [figure $output sndr_db] $textbook 0.3] \
        [near [figure $output enob_bits] [expr {($textbook - 1.76) / 6.02}] 0.05] \
        [near [figure $output input_dbfs] -1.0 0.01]
} -result {0 1 1 1}

test sine-truncated {a record one sample short fails with no figure} -body {
    set path [write_codes sine_short.txt [lrange $ideal_codes 0 end-1]]
    lassign [run sine_fit.tcl $path $cycles $samples] status output message
    list $status $output [string match {*holds 4095 samples, expected 4096*} $message]
} -result {1 {} 1}

test sine-missing {a missing record fails with no figure} -body {
    lassign [run sine_fit.tcl [file join [temporaryDirectory] no_such_record.txt] $cycles] status output message
    list $status $output [string match {*no code record*} $message]
} -result {1 {} 1}

test sine-garbled {a garbled record fails with no figure} -body {
    set codes $ideal_codes
    lset codes 100 51x
    lassign [run sine_fit.tcl [write_codes sine_garbled.txt $codes] $cycles $samples] status output message
    list $status $output [string match {*unreadable code on line 101*} $message]
} -result {1 {} 1}

test codes-out-of-range {codes outside 0 to 1023, signs, blanks and empty files fail} -body {
    set failures {}
    foreach text {"5\n1024" "5\n-3" "5\n\n7" "5\n7.0" "5 7" ""} {
        lappend failures [catch {sinefit::read_codes [makeFile $text codes_bad.txt]}]
    }
    return $failures
} -result {1 1 1 1 1 1}

test codes-decimal {a leading zero is read as decimal} -body {
    sinefit::read_codes [makeFile "010\n0100\n1023" codes_zero.txt]
} -result {10 100 1023}

# code density of a sine that overdrives both ends, 2^17 samples
set density_samples [expr {2 ** 17}]
set density_values [sine_values $density_samples 1531 520.0]

test density-ideal {an ideal quantizer has dnl and inl within 0.1 LSB} -body {
    set figures [density::figures [quantize $density_values] sine]
    list [expr {[dict get $figures dnl_max_lsb] < 0.1}] [expr {[dict get $figures dnl_min_lsb] > -0.1}] \
        [expr {[dict get $figures inl_max_lsb] < 0.1}] [dict get $figures missing_codes]
} -result {1 1 1 0}

test density-missing-code {code 600 twice as wide and code 601 missing} -body {
    set figures [density::figures [quantize $density_values {601 601.5}] sine]
    list [dict get $figures dnl_max_code] [near [dict get $figures dnl_max_lsb] 1.0 0.1] \
        [dict get $figures dnl_min_code] [near [dict get $figures dnl_min_lsb] -1.0 1e-9] \
        [dict get $figures missing_codes] [dict get $figures inl_max_code] \
        [near [dict get $figures inl_signed_lsb] 1.0 0.1]
} -result {600 1 601 1 1 600 1}

test density-worst-order {the larger inl error is found in either order, with its sign} -body {
    set one [density::figures [quantize $density_values {301 300.8 701 699.9}] sine]
    set other [density::figures [quantize $density_values {301 299.9 701 700.8}] sine]
    set result {}
    foreach figures [list $one $other] {
        lappend result [dict get $figures inl_max_code] [near [dict get $figures inl_signed_lsb] -0.6 0.05] \
            [dict get $figures dnl_max_code] [near [dict get $figures dnl_max_lsb] 0.6 0.05] \
            [dict get $figures dnl_min_code] [near [dict get $figures dnl_min_lsb] -0.6 0.05]
    }
    return $result
} -result {700 1 701 1 700 1 300 1 301 1 300 1}

test density-ramp {a ramp record finds a half-LSB wide code} -body {
    set values {}
    for {set index 0} {$index < $density_samples} {incr index} {
        lappend values [expr {-3.0 + 1030.0 * $index / $density_samples}]
    }
    set figures [density::figures [quantize $values {401 401.0}] ramp]
    list [dict get $figures dnl_max_code] [near [dict get $figures dnl_max_lsb] 0.5 0.05] \
        [dict get $figures dnl_min_code] [near [dict get $figures dnl_min_lsb] -0.5 0.05] \
        [near [dict get $figures inl_max_lsb] 0.5 0.05]
} -result {400 1 401 1 1}

test density-short {a record with too few hits per code fails} -body {
    density::figures [quantize [sine_values 8192 1531 520.0]] sine
} -returnCodes error -match glob -result {*too few*}

test density-no-overdrive {a sine that misses the end codes fails} -body {
    density::figures [quantize [sine_values $density_samples 1531 500.0]] sine
} -returnCodes error -match glob -result {*overdrive*}

test density-stimulus {an unknown stimulus fails} -body {
    density::figures $ideal_codes triangle
} -returnCodes error -match glob -result {stimulus must be*}

test density-script {the script prints the figures of a missing code} -body {
    set path [write_codes density_missing.txt [quantize $density_values {601 601.5}]]
    lassign [run code_density.tcl $path sine $density_samples] status output
    list $status [figure $output dnl_max_code] [figure $output dnl_min_lsb] [figure $output missing_codes]
} -result {0 600 -1.000 1}

test density-script-garbled {a garbled record fails with no figure} -body {
    set codes [quantize $density_values]
    lset codes 7 1024
    lassign [run code_density.tcl [write_codes density_garbled.txt $codes]] status output message
    list $status $output [string match {*unreadable code on line 8*} $message]
} -result {1 {} 1}

test density-script-missing {a missing record fails with no figure} -body {
    lassign [run code_density.tcl [file join [temporaryDirectory] no_such_record.txt] ramp] status output
    list $status $output
} -result {1 {}}

set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
