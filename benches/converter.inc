* whole-converter bench around adc_top: pins, bench sources and loads shared by the dc and ripple decks
* a deck that includes it gives period, tpd0, trel and edge1, the input sources inp_src and inn_src, the power-down source pd_src, and vdda and vddd

* power-up
* The converter comes up powered down, as its enable register resets it, so its logic starts from
* a defined wake-up. PD falls at tpd0, and RST_N holds the logic until trel, after the wake-up
* timer has run out, so the first conversion after reset is strobed as in normal operation.
* wake_clocks is the logic's WAKE_CLOCKS. A deck releases reset at tpd0 + (wake_clocks - 14) periods,
* which puts the first conversion's sampling edge three clocks after the timer's end.
.param wake_clocks=51

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/routes.sp
.include $ROOT/spice/adc_core.sp
.include $ROOT/spice/adc_top.sp

* reference input through the bench source
vrefin refin_src 0 0.8
rrefin refin_src refin 1k

* input pins: 1 kOhm source with 5 pF at each pin, 0.9 V common mode
rinp inp_src vinp 1k
rinn inn_src vinn 1k
cinp vinp 0 5p
cinn vinn 0 5p

* 32 MHz clock and reset through 50 Ohm with 1 ns edges, 1 pF of pin and pad at each
* The clock runs from the start, on the grid of edge1.
vclk clk_src 0 pulse(0 {vddd} {edge1 - floor(edge1/period)*period} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 50
cclk clk 0 1p
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+1n} {vddd})
rrst rst_src rst_n 50
crst rst_n 0 1p

* power-down pin, driven like reset
rpd pd_src pd 50
cpd pd 0 1p

* time-step guard at the power-up release, no circuit load
* d_cosim's Icarus shim cannot back up, and a step rejected just after the logic sees PD ends the
* run on a time reversal. Breakpoints every 20 ps over 3 ns keep the steps there short.
vguard0 guard0 0 pulse(0 1 {tpd0 - 0.5n} 5p 5p 5p 20p 150)
rguard0 guard0 0 1meg

xadc vdda vddd 0 vinp vinn refin clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid adc_top

* output pin loads
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
