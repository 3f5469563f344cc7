dc: one settling conversion and six dc inputs across +-90 % of full scale

.include $ROOT/benches/converter.inc
.include $ROOT/benches/full_scale.inc

* clock timing: power-down released at tpd0 and reset at a falling edge after the wake-up,
* rising edge n after the reset release at trel + period/2 + (n - 1) period
.param period=31.25n tpd0=10n
.param trel={tpd0 + (wake_clocks - 14)*period}
.param edge1={trel + period/2}
.param tend={trel + 114*period}

* inputs as fractions of full scale, each applied 12 ns after the sample edge of the conversion before,
* when the sampling switch has been off for about 10 ns at every corner
.param d1={-0.90*full_scale} d2={-0.54*full_scale} d3={-0.18*full_scale}
.param d4={0.18*full_scale} d5={0.54*full_scale} d6={0.90*full_scale}
.param tin1={edge1 + 4*period + 12n}
.param tin2={tin1 + 16*period} tin3={tin2 + 16*period} tin4={tin3 + 16*period}
.param tin5={tin4 + 16*period} tin6={tin5 + 16*period}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {tpd0} {vddd} {tpd0+1n} 0)

* differential input sources at 0.9 V common mode
vinp inp_src 0 pwl(0 0.9 {tin1} 0.9 {tin1+1n} {0.9+d1/2} {tin2} {0.9+d1/2} {tin2+1n} {0.9+d2/2}
+ {tin3} {0.9+d2/2} {tin3+1n} {0.9+d3/2} {tin4} {0.9+d3/2} {tin4+1n} {0.9+d4/2}
+ {tin5} {0.9+d4/2} {tin5+1n} {0.9+d5/2} {tin6} {0.9+d5/2} {tin6+1n} {0.9+d6/2})
vinn inn_src 0 pwl(0 0.9 {tin1} 0.9 {tin1+1n} {0.9-d1/2} {tin2} {0.9-d1/2} {tin2+1n} {0.9-d2/2}
+ {tin3} {0.9-d2/2} {tin3+1n} {0.9-d3/2} {tin4} {0.9-d3/2} {tin4+1n} {0.9-d4/2}
+ {tin5} {0.9-d4/2} {tin5+1n} {0.9-d5/2} {tin6} {0.9-d5/2} {tin6+1n} {0.9-d6/2})

.csparam tend={tend}
.csparam period={period}
.csparam first_strobe={edge1 + 17*period}
.csparam from={edge1 + 16*period}
.csparam vth={vddd/2}
.csparam supply={vdd}
.csparam decision_level={vdd/2}
.csparam d1={d1}
.csparam d2={d2}
.csparam d3={d3}
.csparam d4={d4}
.csparam d5={d5}
.csparam d6={d6}
.csparam tstatic={trel - 5n}

.control
set num_threads=1
save i(vdda) v(valid) v(xadc.clkc) v(xadc.xcore.vref) v(xadc.xcore.topp) v(xadc.xcore.topn) v(xadc.xcore.xcmp.xp) v(xadc.xcore.xcmp.xn) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.4n $&tend
rusage time

meas tran ivdda avg i(vdda) from=$&from to=$&tend
let power_mw = -1000 * ivdda * supply
print power_mw
meas tran vref_static find v(xadc.xcore.vref) at=$&tstatic
echo first_strobe $&first_strobe > conditions.txt
echo period $&period >> conditions.txt
echo vref 0.8 >> conditions.txt
echo static_vref $&vref_static >> conditions.txt
echo window $&from $&tend >> conditions.txt
echo decision_level $&decision_level >> conditions.txt
echo input $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 >> conditions.txt

let code = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let valid = v(valid) gt vth
let clkc = v(xadc.clkc) gt vth
let vref = v(xadc.xcore.vref)
let cm = (v(xadc.xcore.topp) + v(xadc.xcore.topn))/2
let xp = v(xadc.xcore.xcmp.xp)
let xn = v(xadc.xcore.xcmp.xn)
set wr_singlescale
set wr_vecnames
wrdata codes.txt code valid clkc vref cm xp xn
.endc

.end
