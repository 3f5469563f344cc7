# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

set output build/layout/comparator.gds

# geometry in um, p half at negative x, the n half is its mirror image
set quad_pitch 1.83
set row_low 7.0
set row_high 13.66
set input_x 7.0
set riser_x 4.575
set dummy_x 6.0
set load_y 21.5
set nmos_rail 25.085
set pmos_rail 37.7
set tracks {29.8 30.6 31.4 32.2 33.0}
set columns {-2.4 -4.87 -7.2 -9.5 -11.8}
set cap_x -22.0
set cap_y {4.0 16.4 28.8}
set resistor_x -31.3
set resistor_y 12.0
set bottom -5.6
set top 38.5
set left -34.6

proc internal {value} {
    return [expr {round($value * 200)}]
}

proc paint_box {layer x1 y1 x2 y2 {mirror 1}} {
    set xa [expr {$mirror * $x1}]
    set xb [expr {$mirror * $x2}]
    box values [internal [expr {min($xa, $xb)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($xa, $xb)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# ports numbered in the schematic's order
proc port_label {name layer x1 y1 x2 y2} {
    global port_order
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# cell centred on x y; flip is -1 for a mirrored copy
proc place {cell x y {flip 1}} {
    lassign [cellname property $cell FIXED_BBOX] left lower right upper
    if {$flip > 0} {
        set llx [expr {[internal $x] + $left}]
    } else {
        set llx [expr {[internal $x] - $right}]
    }
    set lly [expr {[internal $y] + $lower}]
    box values $llx $lly $llx $lly
    if {$flip > 0} {
        getcell $cell
    } else {
        getcell $cell h
    }
}

# one generated cell for each set of parameters
proc device {kind args} {
    global made
    set key [concat $kind $args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
    }
    return $made($key)
}

proc mos {kind w l x y mirror args} {
    place [device $kind w $w l $l nf 1 {*}$args] [expr {$mirror * $x}] $y $mirror
}

# logic rows: nmos gates face up, pmos gates face down
proc logic {kind w l x y mirror args} {
    mos $kind $w $l $x $y $mirror {*}$args
    set side [expr {[string match p* $kind] ? 1 : -1}]
    spare_pad $x [expr {$y + $side * [gate_pad $kind $w]}] $side $mirror
}

# gate contact of a one-finger device, from its centre
proc gate_pad {kind w} {
    expr {$w / 2.0 + ([string match p* $kind] ? 0.32 : 0.275)}
}

proc hwire {layer x1 x2 y width {mirror 1}} {
    set half [expr {$width / 2.0}]
    paint_box $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $mirror
}
proc vwire {layer x y1 y2 width {mirror 1}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $mirror
}
proc square {layer x y size {mirror 1}} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $mirror
}

# vias from one metal up to another, with landing pads
proc stack {x y from to {mirror 1}} {
    set cuts {1 0.26 2 0.28 3 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        if {$level == 1} {
            set pad 0.32
        } elseif {$level == 2} {
            set pad [expr {$to > 2 ? 0.38 : 0.32}]
        } else {
            set pad 0.4
        }
        square m$level $x $y $pad $mirror
        if {$level < $to} {
            square via$level $x $y [dict get $cuts $level] $mirror
        }
    }
}

# unused gate contact, grown to the minimum met1 area away from the channel
proc spare_pad {x y side {mirror 1}} {
    paint_box m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $side * 0.185}] $mirror
}

# source strip to its own guard ring in met1
proc bridge {x_strip y x_ring {mirror 1}} {
    set side [expr {$x_ring > $x_strip ? 1 : -1}]
    paint_box m1 [expr {$x_strip - 0.115 * $side}] [expr {$y - 0.145}] [expr {$x_ring + 0.145 * $side}] [expr {$y + 0.145}] $mirror
    square mcon $x_ring $y 0.17 $mirror
}

set port_order {VDDA VSS PD ASSIST IBIAS SAMPLE CLKC INP INN OUTP OUTN}

cellname create comparator
load comparator
snap internal

# tail units, one row of twelve fingers
set tail_cell [device pfet_01v8 w 2 l 2 nf 12 viagb 100]
place $tail_cell 0 0
for {set finger 0} {$finger <= 12} {incr finger} {
    set x [expr {-13.74 + 2.29 * $finger}]
    if {$finger % 2 == 0} {
        stack $x -0.6 1 2
        vwire m2 $x -1.83 -0.6 0.32
        stack $x -1.83 1 2
    } else {
        stack $x 0.5 1 2
    }
}
hwire m2 -11.6 11.6 0.5 0.3
hwire m1 -14.16 13.6 1.32 0.23
stack -14.0 1.32 1 2
hwire m1 -27.8 14.4 -1.83 0.23
stack 0 0.5 2 3
vwire m3 0 0.5 $row_high 0.4

# input pair, ABBA over BAAB with a dummy at each end
set unit [device pfet_01v8_lvt w 5 l 0.4 nf 1]
foreach mirror {1 -1} {
    foreach y [list $row_low $row_high] row {low high} {
        for {set k 0} {$k < 3} {incr k} {
            set x [expr {($k - 2.5) * $quad_pitch}]
            place $unit [expr {$mirror * $x}] $y $mirror
        }

        # dummies shorted to the ring and the met3 strap to VDDA
        set x [expr {-2.5 * $quad_pitch}]
        paint_box m1 [expr {$x - 0.46}] [expr {$y - 2.935}] [expr {$x + 0.46}] [expr {$y + 2.935}] $mirror
        hwire m1 [expr {$x - 0.4}] [expr {-$dummy_x}] $y 0.3 $mirror
        square mcon [expr {-3 * $quad_pitch}] $y 0.17 $mirror
        stack [expr {-$dummy_x}] $y 1 3 $mirror

        set spare [expr {$row eq "high" ? -1 : 1}]
        for {set k 1} {$k < 3} {incr k} {
            spare_pad [expr {($k - 2.5) * $quad_pitch}] [expr {$y + $spare * 2.82}] $spare $mirror
        }

        # sources to the tail track, drains to fp below and fn above it
        for {set k 1} {$k < 3} {incr k} {
            set x [expr {($k - 2.5) * $quad_pitch}]
            stack [expr {$x + 0.345}] $y 1 2 $mirror
            set side [expr {($row eq "high") == ($k == 1) ? -1.2 : 1.2}]
            stack [expr {$x - 0.345}] [expr {$y + $side}] 1 2 $mirror
        }
    }
    vwire m3 [expr {-$dummy_x}] -1.83 $row_high 0.4 $mirror
    stack [expr {-$dummy_x}] -1.83 1 3 $mirror
}
foreach y [list $row_low $row_high] {
    hwire m2 -2.56 2.56 $y 0.3
    stack 0 $y 2 3
}

# drain tracks: fp below each row's tail track, fn above it, each reaching its own met3 riser
set outer [expr {1.5 * $quad_pitch + 0.345}]
set inner [expr {0.5 * $quad_pitch + 0.345}]
foreach y [list $row_high $row_low] reach [list $outer $inner] {
    hwire m2 [expr {-$riser_x}] $reach [expr {$y - 1.2}] 0.3
    stack [expr {-$riser_x}] [expr {$y - 1.2}] 2 3
    hwire m2 [expr {-($outer + $inner - $reach)}] $riser_x [expr {$y + 1.2}] 0.3
    stack $riser_x [expr {$y + 1.2}] 2 3
}
vwire m3 [expr {-$riser_x}] [expr {$row_low - 1.2}] [expr {$load_y + 0.3}] 0.4
vwire m3 $riser_x [expr {$row_low - 1.2}] [expr {$load_y + 0.3}] 0.4

# gate buses, each net one near and one far, lengths matched
set gate_high [expr {$row_high + 2.82}]
set gate_low [expr {$row_low - 2.82}]
set near_high [expr {$row_high + 4.0}]
set far_high [expr {$row_high + 4.8}]
set near_low [expr {$row_low - 4.0}]
set far_low [expr {$row_low - 4.8}]
foreach mirror {1 -1} {
    foreach k {1 2} {
        set x [expr {($k - 2.5) * $quad_pitch}]
        set up [expr {$k == 1 ? $near_high : $far_high}]
        set down [expr {$k == 1 ? $near_low : $far_low}]
        vwire m1 $x $gate_high $up 0.3 $mirror
        stack $x $up 1 2 $mirror
        vwire m1 $x $down $gate_low 0.3 $mirror
        stack $x $down 1 2 $mirror
    }
}
set a_reach [expr {1.5 * $quad_pitch}]
set b_reach [expr {0.5 * $quad_pitch}]
hwire m2 [expr {-$input_x}] $a_reach $near_high 0.3
hwire m2 [expr {-$b_reach}] $input_x $far_high 0.3
hwire m2 [expr {-$a_reach}] $input_x $near_low 0.3
hwire m2 [expr {-$input_x}] $b_reach $far_low 0.3
stack [expr {-$input_x}] $near_high 2 3
stack [expr {-$input_x}] $far_low 2 3
stack $input_x $far_high 2 3
stack $input_x $near_low 2 3
vwire m3 [expr {-$input_x}] $bottom $far_high 0.4
vwire m3 $input_x $bottom $far_high 0.4
port_label INP m3 [expr {-$input_x - 0.2}] $bottom [expr {-$input_x + 0.2}] [expr {$bottom + 0.6}]
port_label INN m3 [expr {$input_x - 0.2}] $bottom [expr {$input_x + 0.2}] [expr {$bottom + 0.6}]

# well over the tail units and the pair, joined to the filter caps
paint_box nwell -14.575 -2.095 14.575 [expr {$row_high + 3.595}]
paint_box nwell -16.1 -2.095 -14.5 2.095

# first-stage loads, reset switches and second-stage inputs
set gain_cell [device nfet_01v8 w 2 l 0.3 nf 2 viagt 100]
# the reset switch stands 0.6 um off the gate pair, as Magic refuses guard rings shared between cells
set reset_x -2.025
set reset_y [expr {$load_y + 0.75}]
set load_rail [expr {$load_y + 1.785}]
set load_size 3.7
set load_outer -13.3
set load_x [expr {$load_outer + $load_size / 2}]
set load [device cap_mim_m3_1 w $load_size l $load_size]
foreach mirror {1 -1} {
    place $gain_cell [expr {-$mirror * $riser_x}] $load_y $mirror
    mos nfet_01v8 0.5 0.15 $reset_x $reset_y $mirror viagt 100
    spare_pad [expr {-$riser_x - 0.295}] [expr {$load_y + 1.275}] 1 $mirror
    spare_pad [expr {-$riser_x + 0.295}] [expr {$load_y + 1.275}] 1 $mirror
    spare_pad $reset_x [expr {$reset_y - 0.525}] -1 $mirror

    # fp to the gate pair from below
    paint_box m1 [expr {-$riser_x - 0.44}] [expr {$load_y - 1.39}] [expr {-$riser_x + 0.44}] [expr {$load_y - 1.16}] $mirror
    set fp_y [expr {$load_y - 2.2}]
    vwire m1 [expr {-$riser_x}] $fp_y [expr {$load_y - 1.2}] 0.3 $mirror
    stack [expr {-$riser_x}] $fp_y 1 3 $mirror
    set reset_drain [expr {$reset_x - 0.23}]
    hwire m2 [expr {-$riser_x}] $reset_drain $fp_y 0.3 $mirror
    stack $reset_drain $reset_y 1 2 $mirror
    vwire m2 $reset_drain $fp_y $reset_y 0.32 $mirror

    # gate pair sources to the rail, ap up to the latch
    foreach x [list [expr {-$riser_x - 0.59}] [expr {-$riser_x + 0.59}]] {
        stack $x [expr {$load_y + 0.3}] 1 2 $mirror
        vwire m2 $x [expr {$load_y + 0.3}] $load_rail 0.32 $mirror
        stack $x $load_rail 1 2 $mirror
    }
    stack [expr {-$riser_x}] [expr {$load_y + 0.7}] 1 2 $mirror
    vwire m2 [expr {-$riser_x}] [expr {$load_y + 0.7}] [expr {$nmos_rail + 1.785}] 0.32 $mirror

    # reset switch source to its ring, gate up to clkb
    bridge [expr {$reset_x + 0.22}] $reset_y [expr {$reset_x + 0.79}] $mirror
    set clock_y [expr {$reset_y + 0.555}]
    stack $reset_x $clock_y 1 2 $mirror
    vwire m2 $reset_x $clock_y [expr {$load_y + 2.6}] 0.32 $mirror

    # load capacitor, top plate fp in met4, bottom plate to VSS
    # The capacitor is flipped so that its bottom-plate contact faces out and the fp strap does not
    # cross it. Its capm keeps 1.34 um from the end of the INP riser (capm.11).
    place $load [expr {$mirror * $load_x}] $load_y [expr {-$mirror}]
    stack [expr {-$riser_x}] $load_y 3 4 $mirror
    hwire m4 $load_x [expr {-$riser_x}] $load_y 0.6 $mirror
    paint_box m3 -14.8 [expr {$load_y - 0.3}] -14.1 [expr {$load_y + 0.3}] $mirror
    stack -14.6 $load_y 1 3 $mirror
    vwire m1 -14.6 [expr {$load_y - 0.2}] [expr {$nmos_rail + 0.715}] 0.3 $mirror
}
hwire m2 -2.8 2.8 [expr {$load_y + 2.6}] 0.3
hwire m1 -14.75 14.75 $load_rail 0.23

# latch, precharge, buffers and nor latch in columns of pfet over nfet
proc column_gate {x y_n w_n y_p kind_p w_p track mirror {top 3}} {
    set bottom_pad [expr {$y_n + [gate_pad nfet $w_n]}]
    set top_pad [expr {$y_p - [gate_pad $kind_p $w_p]}]
    vwire m1 $x $bottom_pad $top_pad 0.29 $mirror
    paint_box m1 $x [expr {$track - 0.15}] [expr {$x + 0.6}] [expr {$track + 0.15}] $mirror
    stack [expr {$x + 0.6}] $track 1 $top $mirror
}
proc drain_link {x y1 y2 mirror args} {
    stack $x $y1 1 2 $mirror
    stack $x $y2 1 2 $mirror
    vwire m2 $x $y1 $y2 0.32 $mirror
    foreach track $args {
        stack $x $track 2 3 $mirror
    }
}

# Each pair sits symmetric about CLKC, xp and xn inside OUTP and OUTN. Risers and drain
# stubs run past the same tracks on both sides, so every pair sees the same couplings.
lassign $tracks out_track x_track clock_track xn_track outn_track
set nmos_y [expr {$nmos_rail + 1.035}]
set nmos_latch_y [expr {$nmos_rail + 1.785}]
set pmos_y [expr {$pmos_rail - 1.33}]
set pmos_wide_y [expr {$pmos_rail - 1.83}]

# clock inverter on the axis
logic nfet_01v8 0.5 0.15 0 $nmos_y 1 viagb 100
logic pfet_01v8 1 0.15 0 $pmos_y 1 viagt 100
bridge 0.22 $nmos_y 0.79
bridge 0.22 $pmos_y 0.79
column_gate 0 $nmos_y 0.5 $pmos_y pfet 1 $clock_track 1
drain_link -0.23 $nmos_y $pmos_y 1
vwire m2 -0.23 [expr {$load_y + 2.6}] $nmos_y 0.32

foreach mirror {1 -1} own [list $x_track $xn_track] other [list $xn_track $x_track] \
        own_out [list $out_track $outn_track] other_out [list $outn_track $out_track] {
    lassign $columns precharge latch buffer nor_in nor_cross

    # precharge
    logic pfet_01v8 1 0.15 $precharge $pmos_y $mirror viagt 100
    bridge [expr {$precharge + 0.22}] $pmos_y [expr {$precharge + 0.79}] $mirror
    set pad [expr {$pmos_y - [gate_pad pfet 1]}]
    vwire m1 $precharge $clock_track $pad 0.29 $mirror
    paint_box m1 $precharge [expr {$clock_track - 0.15}] [expr {$precharge + 0.6}] [expr {$clock_track + 0.15}] $mirror
    stack [expr {$precharge + 0.6}] $clock_track 1 3 $mirror
    set x [expr {$precharge - 0.23}]
    stack $x $pmos_y 1 2 $mirror
    vwire m2 $x $x_track $pmos_y 0.32 $mirror
    stack $x $own 2 3 $mirror

    # latch pair, nmos source on ap
    logic nfet_01v8 2 0.3 $latch $nmos_latch_y $mirror viagb 100
    logic pfet_01v8 2 0.3 $latch $pmos_wide_y $mirror viagt 100
    bridge [expr {$latch + 0.295}] $pmos_wide_y [expr {$latch + 0.865}] $mirror
    column_gate $latch $nmos_latch_y 2 $pmos_wide_y pfet 2 $other $mirror
    drain_link [expr {$latch - 0.295}] $nmos_latch_y $pmos_wide_y $mirror $own
    stack [expr {$latch + 0.295}] $nmos_latch_y 1 2 $mirror

    # buffer, its output joined to the nor input in met2
    logic nfet_01v8 0.5 0.15 $buffer $nmos_y $mirror viagb 100
    logic pfet_01v8 1 0.15 $buffer $pmos_y $mirror viagt 100
    bridge [expr {$buffer + 0.22}] $nmos_y [expr {$buffer + 0.79}] $mirror
    bridge [expr {$buffer + 0.22}] $pmos_y [expr {$buffer + 0.79}] $mirror
    column_gate $buffer $nmos_y 0.5 $pmos_y pfet 1 $own $mirror
    drain_link [expr {$buffer - 0.23}] $nmos_y $pmos_y $mirror
    hwire m2 [expr {$nor_in + 0.6}] [expr {$buffer - 0.23}] $clock_track 0.3 $mirror

    # nor input from the buffer
    logic nfet_01v8 0.5 0.15 $nor_in $nmos_y $mirror viagb 100
    logic pfet_01v8 2 0.15 $nor_in $pmos_wide_y $mirror viagt 100
    bridge [expr {$nor_in + 0.22}] $nmos_y [expr {$nor_in + 0.79}] $mirror
    bridge [expr {$nor_in + 0.22}] $pmos_wide_y [expr {$nor_in + 0.79}] $mirror
    column_gate $nor_in $nmos_y 0.5 $pmos_wide_y pfet 2 $clock_track $mirror 2
    set x [expr {$nor_in - 0.23}]
    stack $x $nmos_y 1 2 $mirror
    vwire m2 $x $nmos_y $outn_track 0.32 $mirror
    stack $x $own_out 2 3 $mirror

    # nor input from the other output, series pmos joined on sp
    logic nfet_01v8 0.5 0.15 $nor_cross $nmos_y $mirror viagb 100
    logic pfet_01v8 2 0.15 $nor_cross $pmos_wide_y $mirror viagt 100
    bridge [expr {$nor_cross + 0.22}] $nmos_y [expr {$nor_cross + 0.79}] $mirror
    column_gate $nor_cross $nmos_y 0.5 $pmos_wide_y pfet 2 $other_out $mirror
    drain_link [expr {$nor_cross - 0.23}] $nmos_y $pmos_wide_y $mirror $own_out
    stack [expr {$nor_in - 0.23}] $pmos_wide_y 1 2 $mirror
    stack [expr {$nor_cross + 0.23}] $pmos_wide_y 1 2 $mirror
    hwire m2 [expr {$nor_cross + 0.23}] [expr {$nor_in - 0.23}] $pmos_wide_y 0.32 $mirror

    # tracks, each side's own nets
    hwire m3 [expr {$buffer + 0.4}] [expr {-$latch - 0.4}] $own 0.4 $mirror
    hwire m3 [expr {$nor_cross - 0.43}] [expr {-$nor_cross - 0.4}] $own_out 0.4 $mirror

    # output to the top edge in met4
    stack -6.0 $own_out 3 4 $mirror
    vwire m4 -6.0 $out_track $top 0.4 $mirror
}
hwire m3 -2.0 2.0 $clock_track 0.4
stack 0 $clock_track 3 4
vwire m4 0 [expr {$out_track - 0.4}] $top 0.4
port_label CLKC m4 -0.2 [expr {$top - 0.6}] 0.2 $top
port_label OUTP m4 -6.2 [expr {$top - 0.6}] -5.8 $top
port_label OUTN m4 5.8 [expr {$top - 0.6}] 6.2 $top

# rails and wells of the logic rows
hwire m1 -14.75 14.75 $nmos_rail 0.23
hwire m1 -16.4 13.0 $pmos_rail 0.23
paint_box nwell -13.0 [expr {$pmos_rail - 3.925}] 13.0 [expr {$pmos_rail + 0.265}]
port_label VSS m1 12.0 [expr {$nmos_rail - 0.115}] 13.0 [expr {$nmos_rail + 0.115}]
port_label VDDA m1 11.5 [expr {$pmos_rail - 0.115}] 12.5 [expr {$pmos_rail + 0.115}]

# bias filter caps, shorted to VDDA through their rings
# The caps stand 0.74 um apart, because Magic refuses guard rings shared between cells.
set filter_cap [device pfet_01v8 w 10 l 10 nf 1 viagl 100 viagr 100]
foreach y $cap_y {
    place $filter_cap $cap_x $y
    foreach side {-1 1} {
        paint_box m1 [expr {$cap_x + $side * 5.03}] [expr {$y - 4.0}] [expr {$cap_x + $side * 5.83}] [expr {$y + 4.0}]
    }
    stack $cap_x [expr {$y + 5.32}] 1 2
}
paint_box nwell [expr {$cap_x - 5.98}] [expr {[lindex $cap_y 0] - 6.095}] [expr {$cap_x + 5.98}] [expr {[lindex $cap_y end] + 6.095}]
# the rings' met1 sides stop short of their corners, so one strap joins them to both VDDA rails
vwire m1 -16.285 -1.83 $pmos_rail 0.23

# pbias from the filter to the tail gates
vwire m2 $cap_x -2.0 [expr {[lindex $cap_y end] + 5.32}] 0.32
hwire m2 $cap_x -14.0 1.32 0.3

# bias resistor in five series bars
# One 95 um bar would stand far above the cell, and the generator's snake extracts 91.4 um for 95.
set resistor [device res_high_po_0p35 l 19 nx 5]
place $resistor $resistor_x $resistor_y
foreach {from to end} {0 1 1 2 3 1 1 2 -1 3 4 -1} {
    set y [expr {$resistor_y + $end * 11.05}]
    paint_box m1 [expr {$resistor_x - 1.785 + 0.83 * $from}] [expr {$y - 0.25}] \
        [expr {$resistor_x - 1.535 + 0.83 * $to}] [expr {$y + 0.25}]
}
set ibias_x [expr {$resistor_x - 1.66}]
set pbias_x [expr {$resistor_x + 1.66}]
stack $ibias_x [expr {$resistor_y - 9.8}] 1 2
stack $pbias_x [expr {$resistor_y + 9.8}] 1 2
hwire m2 $pbias_x $cap_x [expr {$resistor_y + 9.8}] 0.3

# wake assist switch across the resistor
set assist_y -2.0
mos nfet_01v8 0.42 0.5 $resistor_x $assist_y 1
stack [expr {$resistor_x - 0.395}] $assist_y 1 2
stack [expr {$resistor_x + 0.395}] $assist_y 1 2
vwire m2 $ibias_x $bottom [expr {$resistor_y - 9.8}] 0.32
hwire m2 $ibias_x [expr {$resistor_x - 0.395}] $assist_y 0.3
hwire m2 [expr {$resistor_x + 0.395}] $cap_x $assist_y 0.3
vwire m1 $resistor_x $bottom [expr {$assist_y - 0.485}] 0.3
port_label ASSIST m1 [expr {$resistor_x - 0.15}] $bottom [expr {$resistor_x + 0.15}] [expr {$bottom + 0.6}]
port_label IBIAS m2 [expr {$ibias_x - 0.16}] $bottom [expr {$ibias_x + 0.16}] [expr {$bottom + 0.6}]

# power-down inverter and the pbias pull-up
set inverter_nmos_y 25.8
set inverter_pmos_y 29.0
set pull_up_y 31.68
mos nfet_01v8 0.42 0.5 $resistor_x $inverter_nmos_y 1
mos pfet_01v8 0.42 0.8 $resistor_x $inverter_pmos_y 1
mos pfet_01v8 0.42 0.5 $resistor_x $pull_up_y 1
paint_box nwell [expr {$resistor_x - 1.38}] [expr {$inverter_pmos_y - 1.305}] [expr {$resistor_x + 1.38}] [expr {$pull_up_y + 1.305}]
vwire m1 $resistor_x [expr {$inverter_nmos_y + 0.485}] [expr {$inverter_pmos_y - 0.53}] 0.29
hwire m1 $left $resistor_x 27.3 0.3
port_label PD m1 $left 27.15 [expr {$left + 0.6}] 27.45
stack [expr {$resistor_x - 0.395}] $inverter_nmos_y 1 2
stack [expr {$resistor_x - 0.545}] $inverter_pmos_y 1 2
paint_box m2 -32.4 $inverter_nmos_y [expr {$resistor_x - 0.235}] [expr {$pull_up_y - 0.37}]
paint_box m1 -32.36 [expr {$pull_up_y - 0.69}] [expr {$resistor_x + 0.23}] [expr {$pull_up_y - 0.37}]
stack -32.2 [expr {$pull_up_y - 0.53}] 1 2

# sources: VSS through met3 from the core, VDDA from the filter caps' rings
stack [expr {$resistor_x + 0.395}] $inverter_nmos_y 1 3
hwire m3 -14.6 [expr {$resistor_x + 0.395}] $inverter_nmos_y 0.4
stack -14.6 $inverter_nmos_y 1 3
foreach y [list $inverter_pmos_y $pull_up_y] x [list [expr {$resistor_x + 0.545}] [expr {$resistor_x + 0.395}]] {
    stack $x $y 1 2
    hwire m2 $x -27.715 $y 0.3
    stack -27.715 $y 1 2
}
stack [expr {$resistor_x - 0.395}] $pull_up_y 1 2
bridge [expr {$resistor_x + 0.395}] $pull_up_y [expr {$resistor_x + 0.965}]
vwire m2 [expr {$resistor_x - 0.395}] $pull_up_y 33.5 0.32
hwire m2 [expr {$resistor_x - 0.395}] $cap_x 33.5 0.3

# tail dump row at the bottom left
# The row is kept left of the INP riser, and the tail switch drain sits under the one tail
# drain finger on that side, so a single met2 strap reaches the tail.
set dump_y -3.9
set sample_pmos_x -23.1
set sample_nmos_x -18.75
set dump_nmos_x -16.43
set dump_pmos_x -14.05
set tail_switch_x -11.67
mos pfet_01v8 0.42 4 $sample_pmos_x $dump_y 1 viagt 100
mos nfet_01v8 1 0.15 $sample_nmos_x $dump_y 1 viagb 100
mos nfet_01v8 1 0.15 $dump_nmos_x $dump_y 1 viagb 100
mos pfet_01v8 0.42 0.15 $dump_pmos_x $dump_y 1 viagt 100
mos nfet_01v8 1 0.15 $tail_switch_x $dump_y 1 viagb 100
spare_pad $sample_nmos_x [expr {$dump_y + 0.775}] 1
spare_pad $dump_nmos_x [expr {$dump_y - 0.775}] -1
spare_pad $dump_pmos_x [expr {$dump_y - 0.53}] -1
spare_pad $tail_switch_x [expr {$dump_y + 0.775}] 1

# wells joined to the caps' well, rings to the rails
foreach x [list $sample_pmos_x $dump_pmos_x] ring {2.715 0.79} {
    paint_box nwell [expr {$x - $ring - 0.265}] [expr {$dump_y - 1.305}] [expr {$x + $ring + 0.265}] -2.095
    paint_box m1 [expr {$x - $ring}] [expr {$dump_y + 0.925}] [expr {$x + $ring}] -1.83
}
set vss_y [expr {$dump_y - 1.285}]
hwire m1 [expr {$sample_nmos_x - 0.79}] [expr {$tail_switch_x + 0.79}] $vss_y 0.23
bridge [expr {$sample_pmos_x - 2.145}] $dump_y [expr {$sample_pmos_x - 2.715}]
bridge [expr {$sample_nmos_x + 0.22}] $dump_y [expr {$sample_nmos_x + 0.79}]
bridge [expr {$dump_nmos_x - 0.22}] $dump_y [expr {$dump_nmos_x - 0.79}]
bridge [expr {$dump_pmos_x + 0.22}] $dump_y [expr {$dump_pmos_x + 0.79}]
bridge [expr {$tail_switch_x - 0.22}] $dump_y [expr {$tail_switch_x - 0.79}]

# VSS up to the bottom plate of the fp load cap
stack -14.03 $vss_y 1 3
vwire m3 -14.03 $vss_y [expr {$load_y - 1.9}] 0.4

# SAMPLE from the bottom edge to the first gates
set low_track [expr {$dump_y - 0.8}]
stack $sample_pmos_x [expr {$dump_y - 0.56}] 1 2
stack $sample_nmos_x [expr {$dump_y - 0.805}] 1 2
hwire m2 $sample_pmos_x $sample_nmos_x $low_track 0.3
vwire m2 -22.0 $bottom $low_track 0.32
port_label SAMPLE m2 -22.16 $bottom -21.84 [expr {$bottom + 0.6}]

# sd from the first drains over the row to the second gates
set high_track [expr {$dump_y + 0.8}]
set sd_x [expr {($sample_pmos_x + 2.715 + $sample_nmos_x - 0.79) / 2}]
stack [expr {$sample_pmos_x + 2.145}] $dump_y 1 2
stack [expr {$sample_nmos_x - 0.22}] $dump_y 1 2
hwire m2 [expr {$sample_pmos_x + 2.145}] [expr {$sample_nmos_x - 0.22}] $dump_y 0.3
vwire m2 $sd_x $dump_y $high_track 0.3
hwire m2 $sd_x $dump_pmos_x $high_track 0.3
stack $dump_nmos_x [expr {$dump_y + 0.805}] 1 2
stack $dump_pmos_x [expr {$dump_y + 0.56}] 1 2

# dump from the second drains to the tail switch gate
set dump_x [expr {($dump_pmos_x + $tail_switch_x) / 2}]
stack [expr {$dump_nmos_x + 0.22}] $dump_y 1 2
stack [expr {$dump_pmos_x - 0.22}] $dump_y 1 2
hwire m2 [expr {$dump_nmos_x + 0.22}] $dump_x $dump_y 0.3
vwire m2 $dump_x $low_track $dump_y 0.3
hwire m2 $dump_x $tail_switch_x $low_track 0.3
stack $tail_switch_x [expr {$dump_y - 0.805}] 1 2

# tail switch drain up to the tail track
stack [expr {$tail_switch_x + 0.22}] $dump_y 1 2
vwire m2 [expr {$tail_switch_x + 0.22}] $dump_y 0.5 0.32

file mkdir [file dirname $output]
gds write $output
quit -noprompt
