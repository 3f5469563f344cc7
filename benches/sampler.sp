sampler: gate drive and tracking error of the bootstrapped switch after four clocks

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/full_scale.inc

* one hold of 12 clocks with every p plate grounded, as at the end of a conversion, then 4 clocks of tracking
.param period=31.25n
.param thold={2*period} ttrack={14*period} tsample={18*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 0.8

* highest input of the range, +90 % of full scale on the p side
vinp inp_src 0 {0.9 + 0.45*full_scale}
rinp inp_src vinp 1k
cinp vinp 0 5p
vinn inn_src 0 {0.9 - 0.45*full_scale}
rinn inn_src vinn 1k
cinn vinn 0 5p

vsample sample_src 0 pwl(0 {vddd} {thold} {vddd} {thold+1n} 0 {ttrack} 0 {ttrack+1n} {vddd} {tsample} {vddd} {tsample+1n} 0)
rsample sample_src sample_in 50
xbsample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
vdown down_src 0 pwl(0 0 {thold+2n} 0 {thold+3n} {vddd} {ttrack-2n} {vddd} {ttrack-1n} 0)
rdown down_src down 50
vup up 0 0

xbootp vdda 0 sample vinp topp xp bootstrap
xbootn vdda 0 sample vinn topn xn bootstrap
xdac topp topn xp xn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
xsw vddd 0 vref down down down down down down down down down down down up up up up up up up up up up up bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dac_switches
xcmp vdda 0 ibias 0 topp topn outp outn comparator
xloadp outp 0 0 vddd vddd outp_buf sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd outn_buf sky130_fd_sc_hd__buf_2

* bench bias for the comparator tail
xmbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias ibias 0 5u

.csparam tsample={tsample}
.csparam tdrive={ttrack + 10n}
.csparam tend={tsample + 5n}
.csparam lsb={full_scale/512}

.control
set num_threads=1
save v(topp) v(topn) v(xp) v(inp_src) v(inn_src) v(xbootp.g) v(vinp)
tran 0.1n $&tend
let drive = v(xbootp.g) - v(vinp)
meas tran gate_drive_v min drive from=$&tdrive to=$&tsample
let error_p = abs(v(topp) - v(inp_src))
let error_x = abs(v(xp) - v(inp_src))
meas tran top_error find error_p at=$&tsample
meas tran x_error find error_x at=$&tsample
let track_error_lsb = max(top_error, x_error) / lsb
print track_error_lsb

* held differential against the source, after the switch has opened
let held = v(topp) - v(topn)
let source = v(inp_src) - v(inn_src)
meas tran held_end find held at=$&tend > /dev/null
meas tran source_end find source at=$&tend > /dev/null
let hold_gain = held_end / source_end
print hold_gain
.endc

.end
