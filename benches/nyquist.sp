nyquist: one piece of a -1 dBFS sine near nyquist, sixteen conversions on transistors after the wake-up

.include $ROOT/benches/converter.inc
.include $ROOT/benches/full_scale.inc

* clock timing as in the dc deck
.param period=31.25n tpd0=10n
.param trel={tpd0 + (wake_clocks - 14)*period}
.param edge1={trel + period/2}
.param tend={trel + 258*period}

* 31 cycles in 64 conversions, 968.75 kHz at 2 MS/s, as four pieces of 16 conversions
* Piece k converts samples 16 k to 16 k + 15 of the record, so its sine starts 16 k samples on.
.param piece=0 pieces=4 samples=64 cycles=31
.param frequency={cycles/samples*2meg}
.param amplitude={pow(10, -1/20)*full_scale}
.param tsample0={edge1 + 4*period}
.param phase={360*(cycles*16*piece/samples - frequency*tsample0)}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd_src 0 pwl(0 {vddd} {tpd0} {vddd} {tpd0+1n} 0)

vinp inp_src 0 sin(0.9 {amplitude/2} {frequency} 0 0 {phase})
vinn inn_src 0 sin(0.9 {-amplitude/2} {frequency} 0 0 {phase})

.csparam tend={tend}
.csparam first_strobe={edge1 + 17*period}
.csparam period={period}
.csparam vth={vddd/2}
.csparam piece={piece}
.csparam pieces={pieces}
.csparam samples={samples}
.csparam cycles={cycles}
.csparam amplitude={amplitude}

.control
set num_threads=1
save v(valid) v(clk) v(pd) v(rst_n) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.4n $&tend
rusage time

meas tran clock_edge when v(clk)=$&vth rise=1
meas tran power_up when v(pd)=$&vth fall=1
meas tran release when v(rst_n)=$&vth rise=1
echo first_strobe $&first_strobe > conditions.txt
echo period $&period >> conditions.txt
echo clock $&clock_edge >> conditions.txt
echo power_up $&power_up >> conditions.txt
echo release $&release >> conditions.txt
echo piece $&piece $&pieces >> conditions.txt
echo record $&samples $&cycles >> conditions.txt
echo amplitude $&amplitude >> conditions.txt

let code = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth) + 32*(v(code5) gt vth) + 64*(v(code6) gt vth) + 128*(v(code7) gt vth) + 256*(v(code8) gt vth) + 512*(v(code9) gt vth)
let valid = v(valid) gt vth
set wr_singlescale
set wr_vecnames
wrdata codes.txt code valid
wrdata pins.txt v(vinp) v(vinn)
.endc

.end
