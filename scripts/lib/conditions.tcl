# bench conditions that a deck writes beside its record, one "key value ..." line each

source [file join [file dirname [info script]] files.tcl]

namespace eval conditions {}

proc conditions::load {path} {
    set lines [files::lines $path "conditions file"]
    set result [dict create]
    foreach line $lines {
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {$key eq {} || [llength $values] == 0} {
            error "unreadable conditions line: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "unreadable conditions line: $line"
            }
        }
        dict lappend result $key {*}$values
    }
    return $result
}

proc conditions::get {conditions key} {
    if {![dict exists $conditions $key]} {
        error "conditions lack $key"
    }
    return [dict get $conditions $key]
}
