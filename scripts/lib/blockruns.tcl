# block decks run inside a command bench, on the corner's models and cells from signoff

source [file join [file dirname [info script]] weights.tcl]

namespace eval blockruns {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc blockruns::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; run this from signoff"
    }
    return $::env($name)
}

# signoff's own start-up settings, so that a deck run here simulates as it does in a deck bench
proc blockruns::spiceinit {folder} {
    variable root
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# runs benches/NAME.sp in its own folder under the run folder and returns its printed figures
proc blockruns::run {name} {
    finish [start $name]
}

# starts benches/NAME.sp in the folder NAME, or FOLDER, under the run folder, with the deck's own
# .param lines for the names in OVERRIDES set to their values there, and returns a handle for finish
proc blockruns::start {name {folder {}} {overrides {}}} {
    variable root
    if {$folder eq {}} {
        set folder $name
    }
    set folder [file join [environment SIGNOFF_DIR] $folder]
    file mkdir $folder
    spiceinit $folder

    set handle [open [file join $root benches $name.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set body [inline [join [lrange $lines 1 end] \n]]
    dict for {parameter value} $overrides {
        set pattern "(?n)^\\.param\\s+$parameter=\\S+\\s"
        if {![regexp $pattern $body]} {
            error "benches/$name.sp sets no .param $parameter at the start of a line"
        }
        regsub $pattern $body ".param $parameter=$value " body
    }
    set deck [file join $folder run.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [environment SIGNOFF_HEADER]"
    puts $handle ".include [environment SIGNOFF_NETLIST]"
    puts $handle $body
    close $handle

    # decks write their records into the working folder
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set pipe [open |[list env SPICE_USERINIT_DIR=$folder ngspice -b $deck >& $log] w]
    cd $here
    return [dict create name $name folder $folder log $log pipe $pipe]
}

# waits for a deck that start began and returns its folder and printed figures
proc blockruns::finish {started} {
    set folder [dict get $started folder]
    set log [dict get $started log]
    set status [catch {close [dict get $started pipe]} message]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status || [regexp -line {^Error|^ERROR|simulation\(s\) aborted} $output]} {
        error "block deck [dict get $started name] failed (see $log)"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return [dict create folder $folder figures $figures]
}

# waits for every deck of a list that start began, and fails on the first that failed
proc blockruns::finish_all {started} {
    set runs {}
    set failures {}
    foreach run $started {
        if {[catch {finish $run} result]} {
            lappend failures $result
        } else {
            lappend runs $result
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $runs
}

# project files named by $ROOT are inlined, as signoff does for a deck, because ngspice does
# not expand the name inside a file that it includes
proc blockruns::inline {text} {
    variable root
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set handle [open [file join $root $path] r]
            lappend result [inline [read $handle]]
            close $handle
            continue
        }
        lappend result [string map [list {$ROOT} $root {$PDK_ROOT} [environment PDK_ROOT]] $line]
    }
    return [join $result \n]
}

proc blockruns::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "block deck [file tail [dict get $run folder]] printed no $name"
    }
    return [dict get $figures $name]
}

# the MIM area and perimeter densities of the corner, from the kit files in signoff's header
proc blockruns::mim_density {} {
    set handle [open [environment SIGNOFF_HEADER] r]
    set header [read $handle]
    close $handle
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+__lin\.spice)\s*$} $header] {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[regexp {camimc\s*=\s*([-+0-9.eE]+)} $text -> area]
                && [regexp {cpmimc\s*=\s*([-+0-9.eE]+)} $text -> perimeter]} {
            return [list $area $perimeter]
        }
    }
    error "the header names no kit file with the MIM densities"
}
