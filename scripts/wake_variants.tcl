#!/usr/bin/env tclsh
# the wake deck at clocks 10 % below and above 32 MHz, and with a reset during the wake-up,
# rerun from signoff's wake runs of one or more corners; writes a markdown section
# usage: wake_variants.tcl OUTPUT CORNER FOLDER [CORNER FOLDER ...]
# FOLDER is a signoff sim output folder whose spec/wake/CORNER holds the corner's run

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv output
set runs [lrange $argv 1 end]
if {$output eq {} || [llength $runs] == 0 || [llength $runs] % 2} {
    puts stderr "usage: wake_variants.tcl OUTPUT CORNER FOLDER \[CORNER FOLDER ...\]"
    exit 2
}

# variants: name, corners, description, substitutions of the assembled deck
set period_line {.param period=31.25n tpd0=10n}
set reset_line {vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vddd})}
set variants [list \
    clock_28m8 {tt ss_cold} "CLK at 28.8 MHz" \
        [list $period_line {.param period=34.7222n tpd0=10n}] \
    clock_35m2 {tt ss_cold} "CLK at 35.2 MHz" \
        [list $period_line {.param period=28.4091n tpd0=10n}] \
    reset_in_wake {ss_cold} "RST_N low for 40 ns from 0.2 us after the release" \
        [list $reset_line {vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vddd} {tpd_fall+0.2u} {vddd} {tpd_fall+0.2u+1n} 0 {tpd_fall+0.24u} 0 {tpd_fall+0.24u+1n} {vddd})}]]

# the variant's deck in its own folder, started in the background; returns the status file
proc start_variant {source target substitutions} {
    file delete -force $target
    file mkdir $target
    foreach file [glob -directory $source *] {
        if {[file isfile $file] && [file tail $file] ni {codes.txt conditions.txt run.log post.log}} {
            file copy $file $target
        }
    }
    set handle [open [file join $source run.sp] r]
    set deck [read $handle]
    close $handle
    foreach {from to} $substitutions {
        if {[string first $from $deck] < 0} {
            error "the deck in $source has no line '$from'"
        }
        set deck [string map [list $from $to] $deck]
    }
    set handle [open [file join $target run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set spiceinit [file normalize [file join $source .. .. .. spice]]
    set status [file join $target status]
    exec sh -c "cd '$target' && SPICE_USERINIT_DIR='$spiceinit' ngspice -b run.sp > run.log 2>&1; echo \$? > '$status'" &
    return $status
}

proc finish_variant {target} {
    global root
    set handle [open [file join $target status] r]
    set code [string trim [read $handle]]
    close $handle
    set handle [open [file join $target run.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {time reversal[^\n]*} $log reversal]} {
        return [list failed "stopped: $reversal"]
    }
    if {$code != 0 || [regexp -line {^Error|simulation\(s\) aborted} $log]} {
        return [list failed "ngspice failed (see [file join $target run.log])"]
    }
    if {[catch {exec tclsh [file join $root scripts wake.tcl] $target} figures]} {
        return [list failed "no figures: $figures"]
    }
    return [list ran $figures]
}

set lines {}
lappend lines "## Wake deck at other clocks and with a reset during the wake-up" ""
lappend lines "The wake deck of each corner below was rerun once by scripts/wake_variants.tcl with\
its clock period or its reset source changed and nothing else. The wake-up count is in clocks, so\
wake_us scales with the period."
lappend lines "" "| Variant | Corner | Wake-up | Settle | VREF error | Code error | Margin | Result |" \
    "|---|---|---|---|---|---|---|---|"
set failed 0
set found [dict create {*}$runs]
set started {}
foreach {name corners description substitutions} $variants {
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            continue
        }
        set source [file join [dict get $found $corner] spec wake $corner]
        set target [file join [file dirname [file normalize $output]] wake_variants $name $corner]
        if {[catch {start_variant $source $target $substitutions} status]} {
            lappend started $description $corner {} $status
        } else {
            lappend started $description $corner $target $status
        }
    }
}

# every run ends with its status file
foreach {description corner target status} $started {
    while {$target ne {} && ![file exists $status]} {
        after 5000
    }
}

foreach {description corner target status} $started {
    if {$target eq {}} {
        set result [list failed $status]
    } elseif {[catch {finish_variant $target} result]} {
        set result [list failed $result]
    }
    lassign $result outcome text
    if {$outcome eq "ran"} {
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                dict set values $key $value
            }
        }
        set cells {}
        foreach {key unit} {wake_us us settle_us us vref_error_mv mV code_error_lsb LSB margin_us us} {
            lappend cells [expr {[dict exists $values $key] ? "[dict get $values $key] $unit" : "missing"}]
        }
        set verdict ran
        if {![dict exists $values code_error_lsb] || [dict get $values code_error_lsb] > 1} {
            set verdict "code error over 1 LSB or missing"
            incr failed
        }
        lappend lines "| $description | $corner | [join $cells { | }] | $verdict |"
    } else {
        incr failed
        lappend lines "| $description | $corner | | | | | | $text |"
    }
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "wake_variants: $failed variants failed, written to $output"
exit [expr {$failed > 0}]
