ripple: a near-full-scale input, two quiet conversions, then six with a square ripple on vdda

.include $ROOT/benches/converter.inc
.include $ROOT/benches/full_scale.inc

* clock timing: power-down released at tpd0 and reset at a falling edge after the wake-up,
* rising edge n after the reset release at trel + period/2 + (n - 1) period
.param period=31.25n tpd0=10n
.param trel={tpd0 + (wake_clocks - 14)*period}
.param edge1={trel + period/2}
.param tend={trel + 146*period}

* +90 % of full scale throughout; the ripple starts 2 ns before the fourth conversion tracks
.param dinput={0.90*full_scale}
.param ton={edge1 + 48*period - 2n}
.param ripple_period={1/7.3meg}

* supplies: 50 mV p-p square ripple with 1 ns edges, centred on the quiet value, on vdda only
vdda vdda_dc 0 {vdd}
vcentre vdda_mid vdda_dc pwl(0 0 {ton} 0 {ton+1n} -0.025)
vripple vdda vdda_mid pulse(0 0.05 {ton} 1n 1n {ripple_period/2 - 1n} {ripple_period})
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {tpd0} {vddd} {tpd0+1n} 0)

* differential input sources at 0.9 V common mode
vinp inp_src 0 {0.9 + dinput/2}
vinn inn_src 0 {0.9 - dinput/2}

.csparam tend={tend}
.csparam period={period}
.csparam first_strobe={edge1 + 17*period}
.csparam vth={vddd/2}

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.2n $&tend
let code = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let valid = v(valid) gt vth
set wr_singlescale
set wr_vecnames
wrdata codes.txt code valid
echo first_strobe $&first_strobe > conditions.txt
echo period $&period >> conditions.txt
.endc

.end
