wake: a quiet conversion near +90 % of full scale, 2.5 us of power-down with the clock running, release, conversions to the first valid code

.include $ROOT/benches/converter.inc
.include $ROOT/benches/full_scale.inc

* clock timing: power-down released at tpd0 and reset at a falling edge after the wake-up,
* rising edge n after the reset release at trel + period/2 + (n - 1) period
.param period=31.25n tpd0=10n
.param trel={tpd0 + (wake_clocks - 14)*period}
.param edge1={trel + period/2}

* power-down rises in the last tracking cycle of the third conversion, away from any clock edge,
* and falls 2.5 us later in the low half of a clock cycle
.param tpd_rise={edge1 + 35.6*period}
.param tpd_fall={tpd_rise + 2.5u}
.param tend={tpd_fall + 3.2u}

* +90 % of full scale throughout
.param dinput={0.90*full_scale}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {tpd0} {vddd} {tpd0+1n} 0 {tpd_rise} 0 {tpd_rise+1n} {vddd} {tpd_fall} {vddd} {tpd_fall+1n} 0)

* time-step guard, no circuit load
* d_cosim's Icarus shim cannot back up, and a step rejected just after the logic sees PD ends the
* run on a time reversal. Breakpoints every 20 ps over 3 ns at each PD edge keep the steps there short.
vguard guard 0 pulse(0 1 {tpd_rise - 0.5n} 5p 5p 5p 20p 150)
vguardr guardr 0 pulse(0 1 {tpd_fall - 0.5n} 5p 5p 5p 20p 150)
rguard guard 0 1meg
rguardr guardr 0 1meg

vinp inp_src 0 {0.9 + dinput/2}
vinn inn_src 0 {0.9 - dinput/2}

.csparam tend={tend}
.csparam period={period}
.csparam first_strobe={edge1 + 17*period}
.csparam vth={vddd/2}
.csparam decision_level={vdd/2}
.csparam pd_rise={tpd_rise}
.csparam pd_fall={tpd_fall}
.csparam tstatic={tpd_rise - 2n}
.csparam idle_from={tpd_fall - 0.5u}

.control
set num_threads=1
save i(vdda) v(pd) v(valid) v(xadc.clkc) v(xadc.xcore.vref) v(xadc.xcore.xcmp.xp) v(xadc.xcore.xcmp.xn) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.2n $&tend
rusage time

* idle current from the transient itself, never from an operating point
meas tran ivdda_idle avg i(vdda) from=$&idle_from to=$&pd_fall
meas tran vref_static find v(xadc.xcore.vref) at=$&tstatic
let pd_current_ua = -1e6 * ivdda_idle
print pd_current_ua
echo first_strobe $&first_strobe > conditions.txt
echo period $&period >> conditions.txt
echo static_vref $&vref_static >> conditions.txt
echo decision_level $&decision_level >> conditions.txt
echo pd_rise $&pd_rise >> conditions.txt
echo pd_fall $&pd_fall >> conditions.txt

let code = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let valid = v(valid) gt vth
let clkc = v(xadc.clkc) gt vth
let pd = v(pd) gt vth
let vref = v(xadc.xcore.vref)
let xp = v(xadc.xcore.xcmp.xp)
let xn = v(xadc.xcore.xcmp.xn)
let ivdda_ua = -1e6 * i(vdda)
set wr_singlescale
set wr_vecnames
wrdata codes.txt code valid clkc vref xp xn pd ivdda_ua
.endc

.end
