comparator input offset from a slow differential ramp
.include $ROOT/spice/refbuf.sp

.param cm=0.9 span=64m count=100
.param period=31.25n delay=10n edge=1n
.param clk0={delay+edge/2}
.csparam period={period}
.csparam clk0={clk0}
.csparam span={span}
.csparam count={count}
.csparam vdda={vdd}
.csparam halfvddd={vddd/2}
.csparam tstop={clk0+(count-0.5)*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsupply vdda vddacmp 0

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

* ramp of span/count a comparison, from -span/2 at the first clock edge
vinp inps 0 pwl(0 {cm-span/4} {clk0} {cm-span/4} {clk0+count*period} {cm+span/4})
vinn inns 0 pwl(0 {cm+span/4} {clk0} {cm+span/4} {clk0+count*period} {cm-span/4})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 1.2p
cinn inn 0 1.2p

xdut vddacmp 0 0 0 ibias 0 clkc inp inn outp outn comparator
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_2

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
save v(outp) i(vsupply)
tran 0.1n $&tstop

* the first comparison must read low, or the offset lies below the ramp
let tfirst = $&clk0 + $&period - 1n
meas tran first find v(outp) at=tfirst > /dev/null
if first > $&halfvddd
  echo "first comparison reads high: offset below the ramp"
else
  let tsecond = $&clk0 + $&period
  meas tran tflip when v(outp)=$&halfvddd rise=1 from=tsecond > /dev/null
  let step = $&span/$&count
  let index = floor((tflip - $&clk0)/$&period)
  let offset_mv = (index*step - $&span/2 - step/2)*1e3
  echo "offset_mv = $&offset_mv"
end

meas tran current avg i(vsupply) from=$&clk0 to=$&tstop > /dev/null
let power_uw = current*$&vdda*1e6
echo "power_uw = $&power_uw"
.endc
.end
