dac weights: the groups stepped in forced conversions from the reference buffer

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/refbuf.sp
.include $ROOT/spice/routes.sp
.include $ROOT/benches/full_scale.inc

* a settling conversion s, then a and b of +-0.5 LSB, c and d of +-90 % and e and f of +-45 % of full
* scale, 16 periods each
.param period=31.25n tfirst=20n edge=0.2n skew=0.3n
.param lsb={full_scale/512}
.param tend={tfirst+112*period}

* supplies, bias and reference as in adc_core
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefin refin_src 0 0.8
rrefin refin_src refin 1k
xbias vdda 0 0 ibias bias_gen
xref vdda 0 0 0 ibias refin vref refbuf

* inputs through the bench source
* each input is set half a period into its own conversion's tracking
* An input that moves while a conversion holds couples into its top plate through the switch's
* drawn top-to-input capacitance, and that charge would read as part of the steps.
.param small={lsb/2} large={0.9*full_scale} middle={0.45*full_scale}
vinp inp_src 0 pwl(0 {0.9-small/2} {tfirst+16.5*period} {0.9-small/2} {tfirst+16.5*period+1n} {0.9+small/2}
+ {tfirst+32.5*period} {0.9+small/2} {tfirst+32.5*period+1n} {0.9-small/2}
+ {tfirst+48.5*period} {0.9-small/2} {tfirst+48.5*period+1n} {0.9+large/2}
+ {tfirst+64.5*period} {0.9+large/2} {tfirst+64.5*period+1n} {0.9-large/2}
+ {tfirst+80.5*period} {0.9-large/2} {tfirst+80.5*period+1n} {0.9+middle/2}
+ {tfirst+96.5*period} {0.9+middle/2} {tfirst+96.5*period+1n} {0.9-middle/2})
vinn inn_src 0 pwl(0 {0.9+small/2} {tfirst+16.5*period} {0.9+small/2} {tfirst+16.5*period+1n} {0.9-small/2}
+ {tfirst+32.5*period} {0.9-small/2} {tfirst+32.5*period+1n} {0.9+small/2}
+ {tfirst+48.5*period} {0.9+small/2} {tfirst+48.5*period+1n} {0.9-large/2}
+ {tfirst+64.5*period} {0.9-large/2} {tfirst+64.5*period+1n} {0.9+large/2}
+ {tfirst+80.5*period} {0.9+large/2} {tfirst+80.5*period+1n} {0.9-middle/2}
+ {tfirst+96.5*period} {0.9-middle/2} {tfirst+96.5*period+1n} {0.9+middle/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k
cinp vinp 0 5p
cinn vinn 0 5p

* logic outputs with 0.2 ns edges into the converter's kit buffers
* sample: four tracking cycles; clkc: the low half of clk in cycles 4 to 15, gated as in the
* logic by a window that changes only while clk is high
vclk clk 0 pulse(0 {vddd} {tfirst} {edge} {edge} {period/2-edge} {period})
vsample sample_l 0 pulse(0 {vddd} {tfirst} {edge} {edge} {4*period-edge} {16*period})
vwindow window 0 pulse(0 {vddd} {tfirst+4*period} {edge} {edge} {12*period-edge} {16*period})
xbsample sample_l 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
xgate clk window 0 0 vddd vddd clkc_l sky130_fd_sc_hd__nor2b_1
xbclkc clkc_l 0 0 vddd vddd clkc sky130_fd_sc_hd__buf_4

* switch controls: conversion a decides 1 0 0 1 0 0 1 0 0 0 0, c 1 1 1 1 1 0 1 0 1 1 0 and e
* 1 1 0 0 1 0 1 0 0 1 1, the decisions of an ideal converter; s and b decide the opposite of a, d
* of c and f of e, so every group steps once on each side in a and b. A step follows its
* decision's capture edge, and every plate returns to vref at the next conversion's first edge.
* p groups
* m12, conversions a c e
vdp10 dp10_l 0 pwl(0 0 {tfirst+21*period+skew} 0 {tfirst+21*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+53*period+skew} 0 {tfirst+53*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+85*period+skew} 0 {tfirst+85*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp10 dp10_l 0 0 vddd vddd dp10 sky130_fd_sc_hd__buf_2
* m8, conversions s b c e
vdp9 dp9_l 0 pwl(0 0 {tfirst+6*period+skew} 0 {tfirst+6*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+38*period+skew} 0 {tfirst+38*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+54*period+skew} 0 {tfirst+54*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+86*period+skew} 0 {tfirst+86*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp9 dp9_l 0 0 vddd vddd dp9 sky130_fd_sc_hd__buf_2
* m4, conversions s b c f
vdp8 dp8_l 0 pwl(0 0 {tfirst+7*period+skew} 0 {tfirst+7*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+39*period+skew} 0 {tfirst+39*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+55*period+skew} 0 {tfirst+55*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+103*period+skew} 0 {tfirst+103*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdp8 dp8_l 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
* m3, conversions a c f
vdp7 dp7_l 0 pwl(0 0 {tfirst+24*period+skew} 0 {tfirst+24*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+56*period+skew} 0 {tfirst+56*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+104*period+skew} 0 {tfirst+104*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdp7 dp7_l 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
* m2, conversions s b c e
vdp6 dp6_l 0 pwl(0 0 {tfirst+9*period+skew} 0 {tfirst+9*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+41*period+skew} 0 {tfirst+41*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+57*period+skew} 0 {tfirst+57*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+89*period+skew} 0 {tfirst+89*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp6 dp6_l 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
* m1, conversions s b d f
vdp5 dp5_l 0 pwl(0 0 {tfirst+10*period+skew} 0 {tfirst+10*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+42*period+skew} 0 {tfirst+42*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+74*period+skew} 0 {tfirst+74*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+106*period+skew} 0 {tfirst+106*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdp5 dp5_l 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
* l16, conversions a c e
vdp4 dp4_l 0 pwl(0 0 {tfirst+27*period+skew} 0 {tfirst+27*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+59*period+skew} 0 {tfirst+59*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+91*period+skew} 0 {tfirst+91*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp4 dp4_l 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
* l8, conversions s b d f
vdp3 dp3_l 0 pwl(0 0 {tfirst+12*period+skew} 0 {tfirst+12*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+44*period+skew} 0 {tfirst+44*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+76*period+skew} 0 {tfirst+76*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+108*period+skew} 0 {tfirst+108*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdp3 dp3_l 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
* l4, conversions s b c f
vdp2 dp2_l 0 pwl(0 0 {tfirst+13*period+skew} 0 {tfirst+13*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+45*period+skew} 0 {tfirst+45*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+61*period+skew} 0 {tfirst+61*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+109*period+skew} 0 {tfirst+109*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdp2 dp2_l 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
* l2, conversions s b c e
vdp1 dp1_l 0 pwl(0 0 {tfirst+14*period+skew} 0 {tfirst+14*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+46*period+skew} 0 {tfirst+46*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+62*period+skew} 0 {tfirst+62*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+94*period+skew} 0 {tfirst+94*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp1 dp1_l 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
* l1, conversions s b d e
vdp0 dp0_l 0 pwl(0 0 {tfirst+15*period+skew} 0 {tfirst+15*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+47*period+skew} 0 {tfirst+47*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+79*period+skew} 0 {tfirst+79*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+95*period+skew} 0 {tfirst+95*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdp0 dp0_l 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
* n groups
* m12, conversions s b d f
vdn10 dn10_l 0 pwl(0 0 {tfirst+5*period+skew} 0 {tfirst+5*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+37*period+skew} 0 {tfirst+37*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+69*period+skew} 0 {tfirst+69*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+101*period+skew} 0 {tfirst+101*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn10 dn10_l 0 0 vddd vddd dn10 sky130_fd_sc_hd__buf_2
* m8, conversions a d f
vdn9 dn9_l 0 pwl(0 0 {tfirst+22*period+skew} 0 {tfirst+22*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+70*period+skew} 0 {tfirst+70*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+102*period+skew} 0 {tfirst+102*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn9 dn9_l 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
* m4, conversions a d e
vdn8 dn8_l 0 pwl(0 0 {tfirst+23*period+skew} 0 {tfirst+23*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+71*period+skew} 0 {tfirst+71*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+87*period+skew} 0 {tfirst+87*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdn8 dn8_l 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
* m3, conversions s b d e
vdn7 dn7_l 0 pwl(0 0 {tfirst+8*period+skew} 0 {tfirst+8*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+40*period+skew} 0 {tfirst+40*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+72*period+skew} 0 {tfirst+72*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+88*period+skew} 0 {tfirst+88*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdn7 dn7_l 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
* m2, conversions a d f
vdn6 dn6_l 0 pwl(0 0 {tfirst+25*period+skew} 0 {tfirst+25*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+73*period+skew} 0 {tfirst+73*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+105*period+skew} 0 {tfirst+105*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn6 dn6_l 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
* m1, conversions a c e
vdn5 dn5_l 0 pwl(0 0 {tfirst+26*period+skew} 0 {tfirst+26*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+58*period+skew} 0 {tfirst+58*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+90*period+skew} 0 {tfirst+90*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdn5 dn5_l 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
* l16, conversions s b d f
vdn4 dn4_l 0 pwl(0 0 {tfirst+11*period+skew} 0 {tfirst+11*period+skew+edge} {vddd} {tfirst+16*period+skew-edge} {vddd} {tfirst+16*period+skew} 0
+ {tfirst+43*period+skew} 0 {tfirst+43*period+skew+edge} {vddd} {tfirst+48*period+skew-edge} {vddd} {tfirst+48*period+skew} 0
+ {tfirst+75*period+skew} 0 {tfirst+75*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+107*period+skew} 0 {tfirst+107*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn4 dn4_l 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
* l8, conversions a c e
vdn3 dn3_l 0 pwl(0 0 {tfirst+28*period+skew} 0 {tfirst+28*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+60*period+skew} 0 {tfirst+60*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+92*period+skew} 0 {tfirst+92*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdn3 dn3_l 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
* l4, conversions a d e
vdn2 dn2_l 0 pwl(0 0 {tfirst+29*period+skew} 0 {tfirst+29*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+77*period+skew} 0 {tfirst+77*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+93*period+skew} 0 {tfirst+93*period+skew+edge} {vddd} {tfirst+96*period+skew-edge} {vddd} {tfirst+96*period+skew} 0)
xbdn2 dn2_l 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
* l2, conversions a d f
vdn1 dn1_l 0 pwl(0 0 {tfirst+30*period+skew} 0 {tfirst+30*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+78*period+skew} 0 {tfirst+78*period+skew+edge} {vddd} {tfirst+80*period+skew-edge} {vddd} {tfirst+80*period+skew} 0
+ {tfirst+110*period+skew} 0 {tfirst+110*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn1 dn1_l 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
* l1, conversions a c f
vdn0 dn0_l 0 pwl(0 0 {tfirst+31*period+skew} 0 {tfirst+31*period+skew+edge} {vddd} {tfirst+32*period+skew-edge} {vddd} {tfirst+32*period+skew} 0
+ {tfirst+63*period+skew} 0 {tfirst+63*period+skew+edge} {vddd} {tfirst+64*period+skew-edge} {vddd} {tfirst+64*period+skew} 0
+ {tfirst+111*period+skew} 0 {tfirst+111*period+skew+edge} {vddd} {tfirst+112*period+skew-edge} {vddd} {tfirst+112*period+skew} 0)
xbdn0 dn0_l 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* core: samplers, array, switches and comparator as in adc_core
xbootp vdda 0 sample vinp topp xp bootstrap
xbootn vdda 0 sample vinn topn xn bootstrap
xdac topp topn xp xn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
xsw vddd 0 vref dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dac_switches
* The comparator's tail stays dumped, so its input pair is off, each plate carries a charge nearly
* linear in its own voltage, and the steps read are the array's charge steps, which the decisions
* follow. With the tail on, the pair shares it by the residue, each plate's capacitance moves by up
* to 20 fF, and the steps in volts lay up to 0.37 LSB from binary at ff_hot.
xcmp vdda 0 0 0 ibias vddd clkc topp topn outp outn comparator
xroutes 0 topp topn vinp vinn sample clkc 0 0 outp outn routes
xloadp outp 0 0 vddd vddd outp_buf sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd outn_buf sky130_fd_sc_hd__buf_2

.csparam tfirst={tfirst}
.csparam period={period}
.csparam tend={tend}
.csparam large={large}
.csparam middle={middle}

.control
set num_threads=1
save v(topp) v(topn) v(vref)
tran 0.1n $&tend
let vdiff = v(topp) - v(topn)

* every figure is read 1 ns before a clkc edge
* row k: p group of decision k + 1 for k < 11, then the n groups; each row gives the
* differential at the decision of its step and at the next, and vref at both against its
* value at the end of that conversion's tracking
shell rm -f steps.txt vref.txt residue.txt
echo pattern 1 0 0 1 0 0 1 0 0 0 0 > conditions.txt
echo large_pattern 1 1 1 1 1 0 1 0 1 1 0 >> conditions.txt
echo middle_pattern 1 1 0 0 1 0 1 0 0 1 1 >> conditions.txt
echo levels $&large $&middle >> conditions.txt
let k = 0
repeat 22
  let decision = k - 11*floor(k/11) + 1
  let pside = k lt 11
  let early = (decision eq 1) + (decision eq 4) + (decision eq 7)
  let conversion = pside*(1 - early) + (1 - pside)*early
  let tstart = tfirst + 16*(conversion + 1)*period
  let ttrack = tstart + 4*period - 1n
  let tbefore = tstart + (3.5 + decision)*period - 1n
  let tafter = tbefore + period
  meas tran vbefore find vdiff at=$&tbefore > /dev/null
  meas tran vafter find vdiff at=$&tafter > /dev/null
  meas tran vtrack find v(vref) at=$&ttrack > /dev/null
  meas tran rbefore find v(vref) at=$&tbefore > /dev/null
  meas tran rafter find v(vref) at=$&tafter > /dev/null
  let ebefore = rbefore - vtrack
  let eafter = rafter - vtrack
  echo $&k $&vbefore $&vafter >> steps.txt
  echo $&k $&ebefore $&eafter >> vref.txt
  let vbefore = 0
  let vafter = 0
  let k = k + 1
end

* c to f: the input, and the differential and the vref error at the twelfth decision
let conversion = 3
repeat 4
  let tstart = tfirst + 16*conversion*period
  let ttrack = tstart + 4*period - 1n
  let tlast = tstart + 15.5*period - 1n
  let sign = 2*(conversion - 2*floor(conversion/2)) - 1
  let input = sign*(large + (middle - large)*(conversion gt 4))
  meas tran residue find vdiff at=$&tlast > /dev/null
  meas tran vtrack find v(vref) at=$&ttrack > /dev/null
  meas tran rlast find v(vref) at=$&tlast > /dev/null
  let elast = rlast - vtrack
  echo $&input $&residue $&elast >> residue.txt
  let residue = 0
  let conversion = conversion + 1
end
.endc

.end
