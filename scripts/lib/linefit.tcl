# least-squares line through code against input, and its worst deviation

namespace eval linefit {}

proc linefit::fit {inputs codes} {
    set count [llength $inputs]
    if {$count < 2 || $count != [llength $codes]} {
        error "line fit needs two or more input and code pairs of equal count"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $inputs y $codes {
        set mean_x [expr {$mean_x + $x / double($count)}]
        set mean_y [expr {$mean_y + $y / double($count)}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $inputs y $codes {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "line fit needs distinct inputs"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    set worst 0.0
    foreach x $inputs y $codes {
        set worst [expr {max($worst, abs($y - $offset - $slope * $x))}]
    }
    return [list $slope $offset $worst]
}
