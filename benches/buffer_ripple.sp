reference buffer under supply ripple
.include $ROOT/spice/refbuf.sp

* supply: quiet to 1 us, then 50 mV p-p square ripple at 7.3 MHz with 1 ns edges, as in the ripple deck
.param ton=1u
.param ripple_period={1/7.3meg}
vdda vdda_dc 0 {vdd}
vcentre vdda_mid vdda_dc pwl(0 0 {ton} 0 {ton+1n} -0.025)
vripple VDDA vdda_mid pulse(0 0.05 {ton} 1n 1n {ripple_period/2 - 1n} {ripple_period})
VREF0 REF0 0 0.8
RIN REF0 VREF_IN 1k

* bias, with the comparator held in reset as its load
XBIAS VDDA 0 0 IBIAS bias_gen
VCMPSUP VDDA VDDA_CMP 0
XCMP VDDA_CMP 0 0 0 IBIAS 0 0 CMP CMP CMPOUTP CMPOUTN comparator
VCMP CMP 0 0.9

XBUF VDDA 0 0 0 IBIAS VREF_IN VREF refbuf

* dac load
CDAC VREF 0 2.5p

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(vref) i(vdda) i(vcmpsup)
tran 0.2n 3u

* quiet value and idle power
meas tran vref_start find v(vref) at=0
meas tran vref_quiet avg v(vref) from=0.6u to=1u
let buffer_current = -i(vdda) - i(vcmpsup)
meas tran buffer_idle_a avg buffer_current from=0.6u to=1u

* deviation under ripple
let vref_shift = abs(v(vref) - vref_quiet)
meas tran vref_shift_max max vref_shift from=1u to=3u

* a start far from the quiet value means the operating point failed, so nothing is printed
if abs(vref_start - vref_quiet) < 1m
  let vref_ripple_mv = vref_shift_max*1e3
  let buffer_power_mw = buffer_idle_a*$&vdd_level*1e3
  print vref_ripple_mv buffer_power_mw
else
  echo operating point not reached before the transient
end
.endc
.end
