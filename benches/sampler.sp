sampler: gate drive, tracking error, device stress and aperture delay of the bootstrapped switch

* blocks around the switch; a configuration that signs them off supplies its own netlists instead
.include $ROOT/spice/bias_gen.sp
.include $ROOT/spice/ref_ota.sp
.include $ROOT/spice/ref_follower.sp
.include $ROOT/spice/dac_array.sp
.include $ROOT/spice/dac_switches.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/routes.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/full_scale.inc

* start in hold, as after a conversion: 4 clocks of tracking from tfirst, one hold of 12 clocks
* from thold with every p plate grounded one clock in, 4 clocks of tracking from ttrack, and the
* hold edge at tsample, each at the start of a rising clock edge
.param period=31.25n
.param tfirst={period} thold={5*period} ttrack={17*period} tsample={21*period}

* aperture ramps at the first hold edge: differential slope in V/ns, crossing the level at tcross,
* from 20 ns before it to 1 ns after
.param ramp_slope=0.004
.param tcross={thold + 1.9n}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, buffer and comparator on one bias line, as in adc_core
vref0 ref0 0 0.8
rin ref0 vref_in 1k
xbias vdda 0 0 ibias bias_gen
xbuf vdda 0 0 0 ibias vref_in vref refbuf

* input: differential level and ramp slope (V/ns) at 0.9 V common mode
* The first run holds the highest input of the range, +90 % of full scale on the p side, through
* 1 kOhm and 5 pF at each pin. The aperture runs drive the pins directly.
.param source_ohms=1k level={0.9*full_scale} slope=0
binp inp_src 0 v = 0.9 + 0.5*({level} + {slope}*1e9*min(max(time - {tcross}, -20n), 1n))
binn inn_src 0 v = 0.9 - 0.5*({level} + {slope}*1e9*min(max(time - {tcross}, -20n), 1n))
rinp inp_src vinp {source_ohms}
cinp vinp 0 5p
rinn inn_src vinn {source_ohms}
cinn vinn 0 5p

* clock pin as in converter.inc, 1 ns edges through 50 Ohm, 1 pF of pin and pad
* Only the five clocks that move SAMPLE or the plates are driven, which keeps the run short.
vclk clk_src 0 pwl(0 0
+ {tfirst} 0 {tfirst+1n} {vddd} {tfirst+period/2} {vddd} {tfirst+period/2+1n} 0
+ {thold} 0 {thold+1n} {vddd} {thold+period/2} {vddd} {thold+period/2+1n} 0
+ {thold+period} 0 {thold+period+1n} {vddd} {thold+period*3/2} {vddd} {thold+period*3/2+1n} 0
+ {ttrack} 0 {ttrack+1n} {vddd} {ttrack+period/2} {vddd} {ttrack+period/2+1n} 0
+ {tsample} 0 {tsample+1n} {vddd} {tsample+period/2} {vddd} {tsample+period/2+1n} 0)
rclk clk_src clk 50
cclk clk 0 1p

* clock into the logic as in adc_top, and the logic's next SAMPLE and plate levels, set mid-cycle
xbclk clk 0 0 vddd vddd clk_b sky130_fd_sc_hd__buf_2
vnext next 0 pwl(0 0 {tfirst - period/4} 0 {tfirst - period/4 + 1n} {vddd} {thold - period/4} {vddd} {thold - period/4 + 1n} 0
+ {ttrack - period/4} 0 {ttrack - period/4 + 1n} {vddd} {tsample - period/4} {vddd} {tsample - period/4 + 1n} 0)
vplates plates 0 pwl(0 0 {thold + period*3/4} 0 {thold + period*3/4 + 1n} {vddd} {ttrack - period/4} {vddd} {ttrack - period/4 + 1n} 0)
aadc [clk_b next plates] [clk_d next_d plates_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* the SAMPLE and DNP flops of sar_logic
* Their clock-to-output delay stands for d_cosim's 100 ps output delay, as the logic's own flops
* switch without delay in Icarus.
asample next_d clk_d NULL NULL sample_d NULL logic_flop
adown plates_d clk_d NULL NULL down_d NULL logic_flop
.model logic_flop d_dff clk_delay=98p rise_delay=1p fall_delay=1p ic=0

* logic outputs back to voltages, 200 ps edges, then the kit buffers, as in adc_top
adac [sample_d down_d] [sample_l down_l] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=200p t_fall=200p
xbsample sample_l 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4

* one DNP driver for each p group, and the n plates left on vref
xbdown10 down_l 0 0 vddd vddd down10 sky130_fd_sc_hd__buf_2
xbdown9 down_l 0 0 vddd vddd down9 sky130_fd_sc_hd__buf_2
xbdown8 down_l 0 0 vddd vddd down8 sky130_fd_sc_hd__buf_2
xbdown7 down_l 0 0 vddd vddd down7 sky130_fd_sc_hd__buf_2
xbdown6 down_l 0 0 vddd vddd down6 sky130_fd_sc_hd__buf_2
xbdown5 down_l 0 0 vddd vddd down5 sky130_fd_sc_hd__buf_2
xbdown4 down_l 0 0 vddd vddd down4 sky130_fd_sc_hd__buf_2
xbdown3 down_l 0 0 vddd vddd down3 sky130_fd_sc_hd__buf_2
xbdown2 down_l 0 0 vddd vddd down2 sky130_fd_sc_hd__buf_2
xbdown1 down_l 0 0 vddd vddd down1 sky130_fd_sc_hd__buf_2
xbdown0 down_l 0 0 vddd vddd down0 sky130_fd_sc_hd__buf_2
vup up 0 0

* time-step guard at the clock buffer's threshold crossing, no circuit load
* The adc_bridge switches at the first time point past its threshold, so the step there moves the
* SAMPLE edge. Breakpoints every 2 ps over 40 ps keep that error within 2 ps. The first run finds
* the crossing, and the aperture runs move the guard onto it.
.param guard_at={thold + 0.6n}
vguard guard 0 pulse(0 1 {guard_at} 2p 2p 2p 8p 5)
rguard guard 0 1meg

xbootp vdda 0 sample vinp topp xp bootstrap
xbootn vdda 0 sample vinn topn xn bootstrap
xdac topp topn xp xn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
xsw vddd 0 vref down10 down9 down8 down7 down6 down5 down4 down3 down2 down1 down0 up up up up up up up up up up up bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dac_switches
xcmp vdda 0 0 0 ibias sample 0 topp topn outp outn comparator
xroutes 0 topp topn vinp vinn sample 0 0 0 outp outn routes
xloadp outp 0 0 vddd vddd outp_buf sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd outn_buf sky130_fd_sc_hd__buf_2

* tight truncation control
* With the default tolerances the trapezoidal rule rings at the sample edges and misplaces the
* boosted nodes by up to 0.6 V. With these, steps of up to 5 ns between the edges give the largest
* device voltage of a run at 5 ps steps within 1 mV.
.options reltol=1e-4 trtol=1

.csparam tsample={tsample}
.csparam tdrive={ttrack + 10n}
.csparam tend={tsample + 12n}
.csparam tread={thold + 12n}
.csparam thold={thold}
.csparam tcross={tcross}
.csparam half={vddd/2}
.csparam full_scale={full_scale}
.csparam ramp_slope={ramp_slope}
.csparam lsb={full_scale/512}

.control
set num_threads=1
save v(topp) v(topn) v(xp) v(xn) v(inp_src) v(inn_src) v(vinp) v(vinn) v(vdda) v(sample) v(clk) v(clk_b)
foreach side p n
  save v(xboot{$side}.g) v(xboot{$side}.gd) v(xboot{$side}.p) v(xboot{$side}.q) v(xboot{$side}.z) v(xboot{$side}.sampleb) v(xboot{$side}.si)
end
let tstop = tend + 1n
tran 0.1n $&tstop 0 5n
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

meas tran bridge_edge when v(clk_b)=$&half rise=2 > /dev/null
let guard_start = bridge_edge - 20p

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

* aperture delay
* The pins follow ideal ramps of both slopes through the first hold edge. The held differential
* then matches the pins' differential at tcross + (up - down) / (2 gain slope). The mean of each
* pair is the held value at its level, and a parabola through the three gives the hold gain.
alterparam guard_at=$&guard_start
destroy
alterparam source_ohms=1e-3
let tstop = tread + 1n
let up = vector(3)
let down = vector(3)
let pin_edge = 0
let sample_delay = 0
let index = 0
foreach fraction -0.9 0 0.9
  foreach ramp 1 -1
    let level_now = $fraction * full_scale
    let slope_now = $ramp * ramp_slope
    alterparam level=$&level_now
    alterparam slope=$&slope_now
    reset
    tran 0.1n $&tstop 0 5n
    let held = v(topp) - v(topn)
    meas tran held_now find held at=$&tread > /dev/null
    meas tran pin_now when v(clk)=$&half rise=last > /dev/null
    meas tran sample_now when v(sample)=$&half fall=last > /dev/null
    if $ramp = 1
      let const.up[const.index] = held_now
    else
      let const.down[const.index] = held_now
    end
    let const.pin_edge = pin_now
    let const.sample_delay = (sample_now - pin_now) * 1e9
    destroy
  end
  let index = index + 1
end
let middle = (up + down) / 2
let span = 0.9 * full_scale
let position = vector(3) - 1
let gain = (middle[2] - middle[0]) / (2 * span) + position * (middle[2] - 2 * middle[1] + middle[0]) / span
let aperture = (tcross + (up - down) / (2 * gain * ramp_slope * 1e9) - pin_edge) * 1e9
let aperture_m90_ns = aperture[0]
let aperture_0_ns = aperture[1]
let aperture_p90_ns = aperture[2]
let aperture_ns = vecmax(aperture)
let aperture_spread_ns = vecmax(aperture) - vecmin(aperture)
print aperture_m90_ns aperture_0_ns aperture_p90_ns aperture_ns aperture_spread_ns
echo "sample falls $&sample_delay ns after the clock pin"
.endc

.end
