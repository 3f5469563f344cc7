comparator systematic offset by bisection, inputs floating on the hold capacitors
* bias generator and reference buffer from their schematics, as bench circuitry
.include $ROOT/spice/bias_gen.sp
.include $ROOT/spice/ref_ota.sp
.include $ROOT/spice/ref_follower.sp
.include $ROOT/spice/refbuf.sp

.param cm=0.9 dm=0
.param period=31.25n delay=10n edge=1n
.csparam halfvddd={vddd/2}
.csparam tread={delay+period/2-2n}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, buffer and comparator on one bias line, as in adc_core
vref0 ref0 0 0.8
rin ref0 vref_in 1k
xbias vdda 0 0 ibias bias_gen
xbuf vdda 0 0 0 ibias vref_in vref refbuf
cdac vref 0 2.5p

* one comparison, evaluation while clkc is high
vclk clksrc 0 pulse(0 {vddd} {delay} {edge} {edge} {period/2-edge} {period})
rclk clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_2

* inputs held on about 1.2 pF a side, as the top plates are, by a switch that opens before clkc
* The switch must open first, so that unequal coupling from clkc moves the floating inputs and is not drained.
vinp inps 0 {cm+dm/2}
vinn inns 0 {cm-dm/2}
vhold hold 0 pwl(0 1 {delay-2.5n} 1 {delay-2n} 0)
sinp inps inp hold 0 hold_switch
sinn inns inn hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=100 roff=1e15)
cinp inp 0 1.2p
cinn inn 0 1.2p

xdut vdda 0 0 0 ibias 0 clkc inp inn outp outn comparator
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
set half = 25.6e-3
set resolution = 0.05e-3
set worst = 0
set complete = 1

foreach level 0.9 0.5
  alterparam cm = $level

  * bracket: the decision must read low at minus half and high at plus half
  set bracket = 1
  foreach sign -1 1
    let edge = $sign*$half
    alterparam dm = $&edge
    reset
    save v(outp)
    tran 0.1n $&tread
    let reads = v(outp)[length(v(outp)) - 1]
    if $sign*(reads - $&halfvddd) < 0
      set bracket = 0
    end
    destroy all
  end

  if $bracket = 0
    echo "cm $level: offset outside plus or minus $half V"
    set complete = 0
  else
    let low = -$half
    let high = $half
    set low = "$&low"
    set high = "$&high"
    let width = $high - $low
    while width > $resolution
      let middle = ($low + $high)/2
      alterparam dm = $&middle
      reset
      save v(outp)
      tran 0.1n $&tread
      let reads = v(outp)[length(v(outp)) - 1]
      if reads > $&halfvddd
        set high = "$&middle"
      else
        set low = "$&middle"
      end
      destroy all
      let width = $high - $low
    end
    let offset = 1e3*($low + $high)/2
    if $level = 0.9
      echo "offset_high_cm_mv = $&offset"
    else
      echo "offset_low_cm_mv = $&offset"
    end
    let magnitude = abs(offset)
    if magnitude > $worst
      set worst = "$&magnitude"
    end
  end
end

if $complete
  echo "offset_mv = $worst"
end
.endc
.end
