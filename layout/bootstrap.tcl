# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bootstrap.tcl

set output build/layout/bootstrap.gds
set port_order {VDDA VSS SAMPLE VIN TOP X}

# geometry in um
# Devices of a row abut on their guard rings. A shared ring keeps the contacts of its left device
# only (glc 0 on the right one), because two offset contact grids break the licon spacing.
set pitch 1.58
set row_b -0.9
set cell_top 12.6
set cell_right 17.6
set top_exit 9.8

proc internal {value} {
    return [expr {round($value * 200)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# ports numbered in the schematic's order
proc port_label {name layer x1 y1 x2 y2} {
    global port_order
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# a straight wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# contacts from one layer up to another, centred on a point
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set cut_sizes {0.17 0.26 0.28 0.32}
    set pads {0 0.32 0.4 0.5 0.5}
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        foreach side [list $level [expr {$level + 1}]] {
            set pad [lindex $pads $side]
            if {$pad > 0} {
                wire [lindex $levels $side] $pad $x $y $x $y
            }
        }
        set cut [lindex $cut_sizes $level]
        wire [lindex $cuts $level] $cut $x $y $x $y
    }
}

# kit device by its guard ring's lower or upper left corner, keeping its channel and gate contact
proc device {name kind anchor x y args} {
    global device
    set cell [magic::gencell_makecell sky130::$kind {*}$args]
    lassign [cellname property $cell FIXED_BBOX] left bottom right top
    set gate [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos res_high_po_0p35 ppolyres} \
        [string range $kind 14 end]]
    load $cell
    foreach {layer key} [list $gate gate pc pad] {
        box values $left $bottom $right $top
        select area $layer
        lassign [select bbox] ${key}_left ${key}_bottom ${key}_right ${key}_top
        select clear
    }
    load bootstrap

    set llx [internal $x]
    set lly [expr {$anchor eq "top" ? [internal $y] - ($top - $bottom) : [internal $y]}]
    box values $llx $lly $llx $lly
    getcell $cell
    set origin_x [expr {$llx - $left}]
    set origin_y [expr {$lly - $bottom}]
    set device($name,x) [expr {($origin_x + ($left + $right) / 2.0) / 200.0}]
    set device($name,bottom) [expr {($origin_y + $gate_bottom) / 200.0}]
    set device($name,top) [expr {($origin_y + $gate_top) / 200.0}]
    set device($name,pad) [expr {($origin_y + ($pad_bottom + $pad_top) / 2.0) / 200.0}]
    set device($name,ring_bottom) [expr {$lly / 200.0}]
    set device($name,ring_top) [expr {($lly + $top - $bottom) / 200.0}]
}

proc column {index} {
    global pitch
    expr {$pitch * $index}
}

# source and drain strips sit 0.22 um either side of the gate
proc strip {name side} {
    global device
    expr {$device($name,x) + ($side eq "left" ? -0.22 : 0.22)}
}

# li from a strip to the guard ring beside it, which ties the strip to the body
proc body_tie {name side y {height 0.2}} {
    global device
    set x [strip $name $side]
    set ring [expr {$device($name,x) + ($side eq "left" ? -0.79 : 0.79)}]
    paint_box li [expr {min($x, $ring) - 0.085}] [expr {$y - $height / 2.0}] \
        [expr {max($x, $ring) + 0.085}] [expr {$y + $height / 2.0}]
}

# mim capacitor by the lower left corner of its capm; mirror puts the bottom plate contact on the left
proc mim {name w l x y {mirror 0}} {
    global device
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [cellname property $cell FIXED_BBOX] left bottom right top
    # the generator centres capm 0.73 um left of the cell's origin
    set centre_x [expr {$x + $w / 2.0}]
    set origin_y [expr {$y + $l / 2.0}]
    if {$mirror} {
        set origin_x [expr {$centre_x - 0.73}]
        set llx [expr {[internal $origin_x] - $right}]
        box values $llx [expr {[internal $origin_y] + $bottom}] $llx [expr {[internal $origin_y] + $bottom}]
        getcell $cell h
    } else {
        set origin_x [expr {$centre_x + 0.73}]
        set llx [expr {[internal $origin_x] + $left}]
        box values $llx [expr {[internal $origin_y] + $bottom}] $llx [expr {[internal $origin_y] + $bottom}]
        getcell $cell
    }
    set device($name,bottom) $y
    set device($name,top) [expr {$y + $l}]
}

cellname create bootstrap
load bootstrap
snap internal

# row a: nfets, gates of the g group facing row b
# The generator's left strip is the drain. Met1 covers a strip only where it is joined (viadrn and
# viasrc), so that neighbouring strips such as g and p or top and vin couple mostly through thin li.
set row_a {
    XMGD nfet_01v8 1 {w 1 topc 0 viadrn 0}
    XMGC nfet_01v8 2 {w 4 botc 0 glc 0 viadrn +30 viasrc +15}
    XMX nfet_01v8 3 {w 3 topc 0 glc 0 viadrn -20 viasrc -20}
    XMS nfet_01v8 4 {w 8 topc 0 glc 0 viadrn -70 viasrc +25}
    XMVQ nfet_01v8 5 {w 2 topc 0 glc 0 viadrn -40 viasrc +40}
    XMVS nfet_01v8 6 {w 2 topc 0 glc 0 viadrn +40 viasrc -40}
    XMQ nfet_01v8 7 {w 2 topc 0 glc 0 viadrn +40 viasrc 0}
    XMIN nfet_01v8 8 {w 1 topc 0 glc 0 viadrn 0}
}
foreach {name kind index params} $row_a {
    device $name sky130_fd_pr__$kind bottom [expr {[column $index] - 0.79}] 0 l 0.15 {*}$params
}

# row b: the p well between two vdda wells
device XMCH sky130_fd_pr__pfet_01v8 top [expr {[column 4] - 0.79}] $row_b l 0.15 w 5 botc 0 viadrn +10 viasrc +25
device XMPG sky130_fd_pr__pfet_01v8 top [expr {[column 5] - 0.79}] $row_b l 0.15 w 4 topc 0 glc 0 viadrn 0 viasrc -15
device XMGU sky130_fd_pr__pfet_01v8 top [expr {[strip XMGC left] - 0.22 - 0.79}] $row_b l 0.15 w 1 topc 0
device XMZQ sky130_fd_pr__nfet_01v8_lvt bottom 9.31 -6.35 l 0.15 w 1 botc 0
device XMZP sky130_fd_pr__pfet_01v8 bottom 11.51 -6.35 l 0.15 w 0.5 botc 0
device XMIP sky130_fd_pr__pfet_01v8 bottom 13.09 -6.35 l 0.15 w 2 botc 0 glc 0
device XRSI sky130_fd_pr__res_high_po_0p35 top 15.46 0 l 2

# capacitors, the boost capacitor below the rows
mim XCB 14 14 1.0 -22.1
mim XCGD 3 3 0.5 5.8
mim XCSB 3 3 9.4 5.6
mim XCSI 2 2 15.2 2.0 1
mim XCX 1.8 1.8 1.0 10.4 1

# g: one met1 run along the gate contacts of row a
set gate_y $device(XMS,pad)
paint_box m1 [expr {[strip XMGC right] - 0.115}] [expr {$gate_y - 0.115}] \
    [expr {[strip XMPG right] + 0.115}] [expr {$gate_y + 0.115}]
wire m1 0.23 $device(XMCH,x) $device(XMCH,pad) $device(XMCH,x) $gate_y
wire m1 0.23 [strip XMPG right] $device(XMPG,top) [strip XMPG right] $gate_y

# top and x leave upward, away from g
wire m1 0.23 [strip XMX right] 3.45 [strip XMS left] 3.45
wire m1 0.23 [strip XMS left] $device(XMS,top) [strip XMS left] [expr {$top_exit - 0.115}]
wire m1 0.23 [strip XMX left] $device(XMX,top) [strip XMX left] [expr {$cell_top - 0.115}]

# x trim: top plate on x, bottom plate on the vss plate of xcgd
set trim_y [expr {$device(XCX,bottom) + 0.9}]
stack [strip XMX left] $trim_y m1 m4
wire m4 0.5 1.9 $trim_y [strip XMX left] $trim_y
wire m3 0.4 1.2 $device(XCGD,top) 1.2 $device(XCX,bottom)

# vin
set vin_y 2.3
wire m2 0.3 0.15 $vin_y [strip XMVS right] $vin_y
foreach x [list [strip XMS right] [strip XMVQ left] [strip XMVS right]] {
    stack $x $vin_y m1 m2
}

# q: a met2 run over row a and a met3 drop to the bottom plate
set q_y 1.3
set q_x 10.6
wire m2 0.3 [strip XMVQ right] $q_y [strip XMQ left] $q_y
foreach x [list [strip XMVQ right] [strip XMVS left] [strip XMQ left]] {
    stack $x $q_y m1 m2
}
stack $q_x $q_y m2 m3
wire m3 0.4 $q_x $q_y $q_x [expr {$device(XCB,top) + 0.1}]
stack [strip XMZQ right] -5.05 m1 m3

# p: both strips and the shared well ring, then a via stack up to the top plate
# Every met3 island keeps 1.34 um from another capacitor's capm (capm.11).
body_tie XMCH right -3.0 2.0
body_tie XMPG left -3.0 2.0
stack [strip XMCH right] -6.0 m1 m4
wire m4 0.5 [strip XMCH right] -6.0 [strip XMCH right] [expr {$device(XCB,top) - 0.3}]

# z
set z_y $device(XMPG,pad)
paint_box m1 [expr {$device(XMPG,x) - 0.145}] [expr {$z_y - 0.115}] [expr {[strip XMZQ left] + 0.115}] [expr {$z_y + 0.115}]
foreach name {XMZQ XMZP} {
    stack [strip $name left] -5.7 m1 m2
}
wire m2 0.2 [strip XMZQ left] -5.7 [strip XMZP left] -5.7

# si
set si_y -1.41
wire m1 0.23 $device(XMVS,x) $si_y $device(XRSI,x) $si_y
foreach name {XMVS XMIN XMZQ XMZP XMIP} {
    wire m1 0.23 $device($name,x) $device($name,pad) $device($name,x) $si_y
}
stack 15.9 0.3 m1 m4
wire m4 0.5 15.9 0.3 15.9 [expr {$device(XCSI,bottom) + 0.4}]
paint_box m1 15.74 -0.9 [expr {$device(XRSI,x) + 0.125}] 0.46

# sampleb: a met2 run between rows a and b
set sampleb_y -0.45
wire m2 0.2 $device(XMGD,x) $sampleb_y [strip XMIP right] $sampleb_y
wire m1 0.23 $device(XMGD,x) $device(XMGD,pad) $device(XMGD,x) $device(XMGU,pad)
wire m1 0.23 $device(XMGD,x) $device(XMGU,pad) $device(XMGU,x) $device(XMGU,pad)
wire m1 0.23 $device(XMQ,x) $device(XMQ,pad) $device(XMQ,x) $sampleb_y
foreach name {XMGD XMQ} {
    stack $device($name,x) $sampleb_y m1 m2
}
stack [strip XMIN right] 1.2 m1 m2
wire m2 0.2 [strip XMIN right] 1.2 12.0 1.2
wire m2 0.2 12.0 3.9 12.0 $sampleb_y
stack 12.0 3.9 m2 m4
wire m4 0.5 12.0 3.9 12.0 [expr {$device(XCSB,bottom) + 0.4}]
stack [strip XMIP right] -4.2 m1 m2
wire m2 0.2 [strip XMIP right] -4.2 [strip XMIP right] $sampleb_y

# gd
wire m1 0.23 [strip XMGD right] $q_y [strip XMGC left] $q_y
wire m1 0.23 [strip XMGC left] $device(XMGC,bottom) [strip XMGC left] $device(XMGU,top)
wire m1 0.23 [strip XMGD right] $device(XMGD,top) [strip XMGD right] 4.0
stack [strip XMGD right] 4.0 m1 m4
wire m4 0.5 [strip XMGD right] 4.0 [strip XMGD right] [expr {$device(XCGD,bottom) + 0.4}]

# vss: body ties, the rings of row a, and the bottom plates
body_tie XMGD left $q_y
body_tie XMQ right $q_y
body_tie XMIN left $q_y
paint_box li [expr {$device(XMZQ,x) + 0.705}] $device(XMZQ,ring_top) [expr {$device(XMZQ,x) + 0.875}] 0
paint_box li [expr {$device(XMIN,x) + 0.79}] -0.085 [expr {$device(XRSI,x) - 0.74}] 0.085
stack 3.25 5.26 li m3
paint_box m3 3.0 5.0 3.5 [expr {$device(XCGD,bottom) - 0.1}]
stack 9.9 3.26 li m3
paint_box m3 9.65 3.0 10.15 [expr {$device(XCSB,bottom) - 0.1}]
stack 13.43 1.85 li m3
stack 0.79 1.0 li m2
wire m2 0.3 0.15 1.0 0.79 1.0

# vdda: a met1 rail above the boost capacitor
set vdda_y -7.45
wire m1 0.3 0.2 $vdda_y 13.09 $vdda_y
wire m1 0.3 0.2 $vdda_y 0.2 4.75
wire m1 0.23 0.2 4.75 $device(XMGC,x) 4.75
wire m1 0.23 [strip XMCH left] $device(XMCH,bottom) [strip XMCH left] $vdda_y
body_tie XMGU left -1.9
stack $device(XMGU,x) $device(XMGU,ring_bottom) li m1
wire m1 0.23 $device(XMGU,x) $device(XMGU,ring_bottom) $device(XMGU,x) $vdda_y
body_tie XMZP right -5.6
body_tie XMIP left -5.6
stack 13.09 -6.35 li m1
wire m1 0.23 13.09 -6.35 13.09 $vdda_y

# ports
port_label VDDA m1 0 [expr {$vdda_y - 0.15}] 0.35 [expr {$vdda_y + 0.15}]
port_label VSS m2 0 0.85 0.35 1.15
wire m1 0.23 $device(XRSI,x) -5.6 [expr {$cell_right - 0.115}] -5.6
port_label SAMPLE m1 [expr {$cell_right - 0.3}] -5.715 $cell_right -5.485
port_label VIN m2 0 [expr {$vin_y - 0.15}] 0.35 [expr {$vin_y + 0.15}]
port_label TOP m1 [expr {[strip XMS left] - 0.115}] [expr {$top_exit - 0.3}] [expr {[strip XMS left] + 0.115}] $top_exit
port_label X m1 [expr {[strip XMX left] - 0.115}] [expr {$cell_top - 0.3}] [expr {[strip XMX left] + 0.115}] $cell_top

file mkdir [file dirname $output]
gds write $output
quit -noprompt
