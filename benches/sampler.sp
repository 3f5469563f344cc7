sampler: gate drive, tracking error and device stress of the bootstrapped switch after four clocks

.include $ROOT/spice/refbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/full_scale.inc

* one hold of 12 clocks with every p plate grounded, as at the end of a conversion, then 4 clocks of tracking
.param period=31.25n
.param thold={2*period} ttrack={14*period} tsample={18*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, buffer and comparator on one bias line, as in adc_core
vref0 ref0 0 0.8
rin ref0 vref_in 1k
xbias vdda 0 0 ibias bias_gen
xbuf vdda 0 0 0 ibias vref_in vref refbuf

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
xcmp vdda 0 0 0 ibias 0 topp topn outp outn comparator
xloadp outp 0 0 vddd vddd outp_buf sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd outn_buf sky130_fd_sc_hd__buf_2

* tight truncation control: at 0.1 ns steps the trapezoidal rule rings at the sample edges and
* misplaces the boosted nodes by up to 0.6 V, and this setting matches a 5 ps run within 15 mV
.options reltol=1e-4 trtol=1

.csparam tsample={tsample}
.csparam tdrive={ttrack + 10n}
.csparam tend={tsample + 5n}
.csparam thold={thold}
.csparam lsb={full_scale/512}

.control
set num_threads=1
save v(topp) v(topn) v(xp) v(xn) v(inp_src) v(inn_src) v(vinp) v(vinn) v(vdda) v(sample)
foreach side p n
  save v(xboot{$side}.g) v(xboot{$side}.gd) v(xboot{$side}.p) v(xboot{$side}.q) v(xboot{$side}.z) v(xboot{$side}.sampleb) v(xboot{$side}.si)
end
tran 0.1n $&tend
let drive = v(xbootp.g) - v(vinp)
meas tran gate_drive_v min drive from=$&tdrive to=$&tsample
let error_p = abs(v(topp) - v(inp_src))
let error_x = abs(v(xp) - v(inp_src))
meas tran top_error find error_p at=$&tsample > /dev/null
meas tran x_error find error_x at=$&tsample > /dev/null
let track_error_lsb = max(top_error, x_error) / lsb
print track_error_lsb

* held differential against the source, after the switch has opened
let held = v(topp) - v(topn)
let source = v(inp_src) - v(inn_src)
meas tran held_end find held at=$&tend > /dev/null
meas tran source_end find source at=$&tend > /dev/null
let hold_gain = held_end / source_end
print hold_gain

* largest drain-source, gate-source and gate-drain voltage of every bootstrap device
* over the hold, the track and the edge into the next hold, on the simulator's own points
let vss = 0 * time
let stress_v = 0
set stress_at = none
* terminals of every mosfet of the cell, drain, gate and source in the order of this list
set devices = ( xmip xmin xmq xmch xmpg xmvq xmvs xmzq xmzp xmgc xmgd xmgu xms xmx )
set pairs = ( drain-source gate-source gate-drain )
foreach side p n
  set cell = xboot{$side}
  set drains = ( {$cell}.sampleb {$cell}.sampleb {$cell}.q {$cell}.p {$cell}.g {$cell}.q {$cell}.q {$cell}.z {$cell}.z {$cell}.g {$cell}.gd {$cell}.gd top{$side} x{$side} )
  set gates = ( {$cell}.si {$cell}.si {$cell}.sampleb {$cell}.g {$cell}.z {$cell}.g {$cell}.si {$cell}.si {$cell}.si vdda {$cell}.sampleb {$cell}.sampleb {$cell}.g {$cell}.g )
  set sources = ( vdda vss vss vdda {$cell}.p vin{$side} vin{$side} {$cell}.q vdda {$cell}.gd vss vdda vin{$side} top{$side} )
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    set drain = $drains[$index]
    set gate = $gates[$index]
    set source = $sources[$index]
    let across = abs(v($drain) - v($source))
    let across_gs = abs(v($gate) - v($source))
    let across_gd = abs(v($gate) - v($drain))
    foreach pair 1 2 3
      if $pair = 2
        let across = across_gs
      end
      if $pair = 3
        let across = across_gd
      end
      unlet peak
      meas tran peak max across from=$&thold to=$&tend > /dev/null
      if peak > stress_v
        let stress_v = peak
        set stress_at = "{$cell}.$devices[$index] $pairs[$pair]"
      end
    end
  end
end
print stress_v
echo "stress set by $stress_at"
.endc

.end
