comparator input-referred noise and decision time
.include $ROOT/spice/refbuf.sp

.param cm=0.50 small=0.14m large=10m
.param period=31.25n delay=10n edge=1n
.param clk0={delay+edge/2}
.csparam vdda={vdd}
.csparam period={period}
.csparam clk0={clk0}
.csparam tstop={clk0+4*period}
.csparam halfvdd={vdd/2}
.csparam halfvddd={vddd/2}
.csparam xlevel={vdd-0.4}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias, buffer and comparator on one bias line, as in adc_core
vref0 ref0 0 0.8
rin ref0 vref_in 1k
xbias vdda 0 0 ibias bias_gen
xbuf vdda 0 0 0 ibias vref_in vref refbuf
cdac vref 0 2.5p

* gated clock, evaluation in the low half of CLK
vclk clksrc 0 pulse(0 {vddd} {delay} {edge} {edge} {period/2-edge} {period})
rclk clksrc clkin 50
xclkbuf clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_2

* inputs: -large, +small, +large, -small, changed in the reset phases
.param tsw={clk0+period/2+3n}
vinp inps 0 pwl(0 {cm-large/2} {tsw} {cm-large/2} {tsw+edge} {cm+small/2}
+ {tsw+period} {cm+small/2} {tsw+period+edge} {cm+large/2}
+ {tsw+2*period} {cm+large/2} {tsw+2*period+edge} {cm-small/2})
vinn inns 0 pwl(0 {cm+large/2} {tsw} {cm+large/2} {tsw+edge} {cm-small/2}
+ {tsw+period} {cm-small/2} {tsw+period+edge} {cm-large/2}
+ {tsw+2*period} {cm-large/2} {tsw+2*period+edge} {cm+small/2})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 1.2p
cinn inn 0 1.2p

xdut vdda 0 0 0 ibias 0 clkc inp inn outp outn comparator
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

* noise copy, held in evaluation, with its own bias and buffer
rinnz ref0 vref_innz 1k
xbiasnz vdda 0 0 ibiasnz bias_gen
xbufnz vdda 0 0 0 ibiasnz vref_innz vrefnz refbuf
cdacnz vrefnz 0 2.5p
xclknz vddd 0 0 vddd vddd clknz sky130_fd_sc_hd__buf_2
vnzp nzinp 0 dc {cm} ac 1
vnzn nzinn 0 dc {cm}
xnz vdda 0 0 0 ibiasnz 0 clknz nzinp nzinn nzoutp nzoutn comparator
xnzloadp nzoutp 0 0 vddd vddd nzloadp sky130_fd_sc_hd__buf_2
xnzloadn nzoutn 0 0 vddd vddd nzloadn sky130_fd_sc_hd__buf_2

* The first-stage outputs have no DC level in evaluation, so they are held at half
* their level at the end of integration through noiseless resistors that carry the tail current.
vnzdi nzdi 0 dc 0.3
rnzp xnz.fp nzdi 1k noisy=0
rnzn xnz.fn nzdi 1k noisy=0

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
save v(clkc) v(outp) v(outn) v(xdut.clkb) v(xdut.xp) v(xdut.xn) v(xdut.fp) v(xdut.fn)
set worst = 0
foreach level 0.5 0.9
  alterparam cm = $level
  reset

  * decision and integration time
  * a 10 ps step stalls at the second clock edge, 20 ps does not
  tran 20p $&tstop
  meas tran tclk1 when v(clkc)=$&halfvdd rise=2 > /dev/null
  meas tran tclk3 when v(clkc)=$&halfvdd rise=4 > /dev/null
  meas tran tstart when v(xdut.clkb)=$&halfvdd fall=2 > /dev/null
  meas tran tup when v(outp)=$&halfvddd rise=1 from=tclk1 to=tclk3 > /dev/null
  meas tran tdown when v(outn)=$&halfvddd rise=1 from=tclk3 > /dev/null
  meas tran txp when v(xdut.xp)=$&xlevel fall=1 from=tclk1 > /dev/null
  meas tran txn when v(xdut.xn)=$&xlevel fall=1 from=tclk1 > /dev/null
  let tend = min(txp, txn)
  meas tran vend find v(xdut.fp) at=tend > /dev/null
  let decision = max(tup - tclk1, tdown - tclk3)
  let tint = tend - tstart
  let vmid = vend/2
  set decision_s = "$&decision"
  set tint_s = "$&tint"
  set vmid_s = "$&vmid"

  * Devices are silent in transient, so the noise is estimated from .noise. The first
  * stage integrates its drain current on the load capacitors for a time T, from the tail
  * switch turning on until a latch node has fallen 0.4 V and regeneration takes over.
  * The input-referred density is weighted by the window sinc^2(pi f T), a noise bandwidth
  * of 1/2T, and integrated. The second stage is left out, divided by the first-stage gain.
  alter vnzdi dc = $vmid_s
  noise v(xnz.fp,xnz.fn) vnzp dec 20 1k 20G
  setplot previous
  let x = pi*frequency*$tint_s
  let weighted = inoise_spectrum*inoise_spectrum*(sin(x)/x)^2
  let total = integ(weighted)
  let sigma = sqrt(total[length(total)-1])*1e6
  set sigma_s = "$&sigma"
  echo "cm $level: integration $tint_s s, first stage at $vmid_s V"
  if $level = 0.5
    echo "noise_cm050_uv = $sigma_s"
    let decision_ns = $decision_s*1e9
    echo "decision_ns = $&decision_ns"
  else
    echo "noise_cm090_uv = $sigma_s"
    let decision_cm090_ns = $decision_s*1e9
    echo "decision_cm090_ns = $&decision_cm090_ns"
  end
  if $sigma_s > $worst
    set worst = $sigma_s
  end
end
echo "noise_uv = $worst"
.endc
.end
