reference buffer under supply ripple
.include $ROOT/spice/refbuf.sp

* quiet supply to 1 us, then 50 mV p-p square ripple at 7.3 MHz with 1 ns edges
VDDA VDDA 0 pwl(
+ 0 {vdd}
+ 1000n {vdd}
+ 1001.00n {vdd+0.025}
+ 1068.49n {vdd+0.025}
+ 1069.49n {vdd-0.025}
+ 1136.99n {vdd-0.025}
+ 1137.99n {vdd+0.025}
+ 1205.48n {vdd+0.025}
+ 1206.48n {vdd-0.025}
+ 1273.97n {vdd-0.025}
+ 1274.97n {vdd+0.025}
+ 1342.47n {vdd+0.025}
+ 1343.47n {vdd-0.025}
+ 1410.96n {vdd-0.025}
+ 1411.96n {vdd+0.025}
+ 1479.45n {vdd+0.025}
+ 1480.45n {vdd-0.025}
+ 1547.95n {vdd-0.025}
+ 1548.95n {vdd+0.025}
+ 1616.44n {vdd+0.025}
+ 1617.44n {vdd-0.025}
+ 1684.93n {vdd-0.025}
+ 1685.93n {vdd+0.025}
+ 1753.42n {vdd+0.025}
+ 1754.42n {vdd-0.025}
+ 1821.92n {vdd-0.025}
+ 1822.92n {vdd+0.025}
+ 1890.41n {vdd+0.025}
+ 1891.41n {vdd-0.025}
+ 1958.90n {vdd-0.025}
+ 1959.90n {vdd+0.025}
+ 2027.40n {vdd+0.025}
+ 2028.40n {vdd-0.025}
+ 2095.89n {vdd-0.025}
+ 2096.89n {vdd+0.025}
+ 2164.38n {vdd+0.025}
+ 2165.38n {vdd-0.025}
+ 2232.88n {vdd-0.025}
+ 2233.88n {vdd+0.025}
+ 2301.37n {vdd+0.025}
+ 2302.37n {vdd-0.025}
+ 2369.86n {vdd-0.025}
+ 2370.86n {vdd+0.025}
+ 2438.36n {vdd+0.025}
+ 2439.36n {vdd-0.025}
+ 2506.85n {vdd-0.025}
+ 2507.85n {vdd+0.025}
+ 2575.34n {vdd+0.025}
+ 2576.34n {vdd-0.025}
+ 2643.84n {vdd-0.025}
+ 2644.84n {vdd+0.025}
+ 2712.33n {vdd+0.025}
+ 2713.33n {vdd-0.025}
+ 2780.82n {vdd-0.025}
+ 2781.82n {vdd+0.025}
+ 2849.32n {vdd+0.025}
+ 2850.32n {vdd-0.025}
+ 2917.81n {vdd-0.025}
+ 2918.81n {vdd+0.025}
+ 2986.30n {vdd+0.025}
+ 2987.30n {vdd-0.025}
+ 3054.79n {vdd-0.025}
+ )
VREF0 REF0 0 0.8
RIN REF0 VREF_IN 1k

* bias, with the comparator's 12 units as load
XBIAS VDDA 0 IBIAS bias_gen
XCMP1 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP2 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP3 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP4 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP5 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP6 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP7 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP8 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP9 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP10 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP11 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMP12 CMP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCMP CMP 0 0.9

XBUF VDDA 0 IBIAS VREF_IN VREF refbuf

* dac load
CDAC VREF 0 2.5p

.csparam vdd_level={vdd}

.control
set num_threads=1
save v(vref) i(vdda) i(vcmp)
tran 0.2n 3u

* quiet value and idle power
meas tran vref_start find v(vref) at=0
meas tran vref_quiet avg v(vref) from=0.6u to=1u
let buffer_current = -i(vdda) - i(vcmp)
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
