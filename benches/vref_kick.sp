vref kick from comparator clocking
.include $ROOT/spice/refbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param cm=0.55 small=0.14m
.param period=31.25n delay=100n edge=1n
.param tsw={delay+period/2+3n}
.csparam tstatic={delay-5n}
.csparam tstop={delay+11.5*period}
.csparam halfvdda={vdd/2}
.csparam halfvddd={vddd/2}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, buffer and comparator on one bias line, as in adc_core
vref0 ref0 0 0.8
rin ref0 vref_in 1k
xbias vdda 0 0 ibias bias_gen
xbuf vdda 0 0 0 ibias vref_in vref refbuf
xdut vdda 0 0 0 ibias 0 clkc inp inn outp outn comparator

* dac load
cdac vref 0 2.5p

* twelve evaluations through the converter's clock buffer
vclk clksrc 0 pulse(0 {vddd} {delay} {edge} {edge} {period/2-edge} {period})
rclk clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4

* 0.1 LSB input, its sign flipped in each reset phase so that the output latch toggles
vinp inps 0 pulse({cm-small/2} {cm+small/2} {tsw} {edge} {edge} {period-edge} {2*period})
vinn inns 0 pulse({cm+small/2} {cm-small/2} {tsw} {edge} {edge} {period-edge} {2*period})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 1.2p
cinn inn 0 1.2p

* output latch loads
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vref) v(clkc) v(xdut.yp) v(xdut.yn)
set worst = 0
foreach level 0.55 0.9
  alterparam cm = $level
  reset
  tran 20p $&tstop

  * static value with the comparator idle, then the error over each window
  * the window runs from the CLKC edge until one latch input (yp or yn) is set
  meas tran vref_static find v(vref) at=$&tstatic > /dev/null
  let error = abs(v(vref) - vref_static)
  let latch = v(xdut.yp) + v(xdut.yn)
  let largest = 0
  let slowest = 0
  foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12
    meas tran tedge when v(clkc)=$&halfvddd rise=$cycle > /dev/null
    meas tran tset when latch=$&halfvdda rise=1 from=tedge > /dev/null
    meas tran window_max max error from=tedge to=tset > /dev/null
    let largest = max(largest, window_max)
    let slowest = max(slowest, tset - tedge)
  end

  let kick_mv = largest*1e3
  let decision_ns = slowest*1e9
  set kick_s = "$&kick_mv"
  if $level = 0.55
    echo "vref_kick_cm055_mv = $&kick_mv"
    echo "window_cm055_ns = $&decision_ns"
  else
    echo "vref_kick_cm090_mv = $&kick_mv"
    echo "window_cm090_ns = $&decision_ns"
  end
  if $kick_s > $worst
    set worst = $kick_s
  end
end
echo "vref_kick_mv = $worst"
.endc
.end
