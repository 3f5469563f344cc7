#!/usr/bin/env tclsh
# code shift of the ripple bench: six rippled codes against the two quiet ones

source [file join [file dirname [info script]] lib strobes.tcl]
source [file join [file dirname [info script]] lib conditions.tcl]

proc ripple_figures {rows conditions} {
    set first [conditions::get $conditions first_strobe]
    set period [conditions::get $conditions period]
    lassign [strobes::slots [strobes::find $rows] $first $period 9] codes stray
    if {$stray > 0 || [lsearch -exact $codes {}] >= 0} {
        error "expected nine strobes (settling, two quiet, six rippled), got codes {$codes} and $stray stray"
    }
    set quiet [expr {([lindex $codes 1] + [lindex $codes 2]) / 2.0}]
    set shift 0.0
    foreach code [lrange $codes 3 end] {
        set shift [expr {max($shift, abs($code - $quiet))}]
    }
    return [list $codes $shift]
}

if {[info script] eq $argv0} {
    set folder [files::run_folder $argv]
    if {[catch {
        set rows [strobes::read_record [file join $folder codes.txt] {time code valid}]
        set conditions [conditions::load [file join $folder conditions.txt]]
        lassign [ripple_figures $rows $conditions] codes shift
    } message]} {
        puts stderr "ripple_shift: $message"
        exit 1
    }
    puts "ripple codes: $codes"
    puts [format "code_shift_lsb = %.2f" $shift]
}
