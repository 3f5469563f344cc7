agreement: the converter on transistors at three dc inputs, for comparison with the model

.include $ROOT/benches/converter.inc
.include $ROOT/benches/full_scale.inc

* clock timing as in the dc deck: a settling conversion, then one conversion an input
.param period=31.25n tpd0=10n
.param trel={tpd0 + (wake_clocks - 14)*period}
.param edge1={trel + period/2}
.param tend={trel + 66*period}

* inputs as fractions of full scale, each applied 12 ns after the sample edge of the conversion before,
* when the sampling switch has been off for about 10 ns at every corner
.param d1={-0.72*full_scale} d2={0.11*full_scale} d3={0.83*full_scale}
.param tin1={edge1 + 4*period + 12n}
.param tin2={tin1 + 16*period} tin3={tin2 + 16*period}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {tpd0} {vddd} {tpd0+1n} 0)

vinp inp_src 0 pwl(0 0.9 {tin1} 0.9 {tin1+1n} {0.9+d1/2} {tin2} {0.9+d1/2} {tin2+1n} {0.9+d2/2}
+ {tin3} {0.9+d2/2} {tin3+1n} {0.9+d3/2})
vinn inn_src 0 pwl(0 0.9 {tin1} 0.9 {tin1+1n} {0.9-d1/2} {tin2} {0.9-d1/2} {tin2+1n} {0.9-d2/2}
+ {tin3} {0.9-d2/2} {tin3+1n} {0.9-d3/2})

.csparam tend={tend}
.csparam first_strobe={edge1 + 17*period}
.csparam period={period}
.csparam vth={vddd/2}
.csparam d1={d1}
.csparam d2={d2}
.csparam d3={d3}

.control
set num_threads=1
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.4n $&tend
echo first_strobe $&first_strobe > conditions.txt
echo period $&period >> conditions.txt
echo input $&d1 $&d2 $&d3 >> conditions.txt
let code = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let valid = v(valid) gt vth
set wr_singlescale
set wr_vecnames
wrdata codes.txt code valid
.endc

.end
