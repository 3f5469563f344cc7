dac weights: each group stepped alone after a zero-input sample

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tstart=150n tpitch=40n

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 0.8

* zero differential input at 0.9 V through the bench source
vinp inp_src 0 0.9
rinp inp_src vinp 1k
cinp vinp 0 5p
vinn inn_src 0 0.9
rinn inn_src vinn 1k
cinn vinn 0 5p

* sample for 120 ns, then hold
vsample sample_src 0 pwl(0 {vddd} 120n {vddd} 121n 0)
rsample sample_src sample_in 50
xbsample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* one switch control at a time, p groups 10 to 0 then n groups 10 to 0
vdp10 dp10_src 0 pulse(0 {vddd} {tstart+0*tpitch} 1n 1n 19n 1)
rdp10 dp10_src dp10_in 50
xbdp10 dp10_in 0 0 vddd vddd dp10 sky130_fd_sc_hd__buf_2
vdp9 dp9_src 0 pulse(0 {vddd} {tstart+1*tpitch} 1n 1n 19n 1)
rdp9 dp9_src dp9_in 50
xbdp9 dp9_in 0 0 vddd vddd dp9 sky130_fd_sc_hd__buf_2
vdp8 dp8_src 0 pulse(0 {vddd} {tstart+2*tpitch} 1n 1n 19n 1)
rdp8 dp8_src dp8_in 50
xbdp8 dp8_in 0 0 vddd vddd dp8 sky130_fd_sc_hd__buf_2
vdp7 dp7_src 0 pulse(0 {vddd} {tstart+3*tpitch} 1n 1n 19n 1)
rdp7 dp7_src dp7_in 50
xbdp7 dp7_in 0 0 vddd vddd dp7 sky130_fd_sc_hd__buf_2
vdp6 dp6_src 0 pulse(0 {vddd} {tstart+4*tpitch} 1n 1n 19n 1)
rdp6 dp6_src dp6_in 50
xbdp6 dp6_in 0 0 vddd vddd dp6 sky130_fd_sc_hd__buf_2
vdp5 dp5_src 0 pulse(0 {vddd} {tstart+5*tpitch} 1n 1n 19n 1)
rdp5 dp5_src dp5_in 50
xbdp5 dp5_in 0 0 vddd vddd dp5 sky130_fd_sc_hd__buf_2
vdp4 dp4_src 0 pulse(0 {vddd} {tstart+6*tpitch} 1n 1n 19n 1)
rdp4 dp4_src dp4_in 50
xbdp4 dp4_in 0 0 vddd vddd dp4 sky130_fd_sc_hd__buf_2
vdp3 dp3_src 0 pulse(0 {vddd} {tstart+7*tpitch} 1n 1n 19n 1)
rdp3 dp3_src dp3_in 50
xbdp3 dp3_in 0 0 vddd vddd dp3 sky130_fd_sc_hd__buf_2
vdp2 dp2_src 0 pulse(0 {vddd} {tstart+8*tpitch} 1n 1n 19n 1)
rdp2 dp2_src dp2_in 50
xbdp2 dp2_in 0 0 vddd vddd dp2 sky130_fd_sc_hd__buf_2
vdp1 dp1_src 0 pulse(0 {vddd} {tstart+9*tpitch} 1n 1n 19n 1)
rdp1 dp1_src dp1_in 50
xbdp1 dp1_in 0 0 vddd vddd dp1 sky130_fd_sc_hd__buf_2
vdp0 dp0_src 0 pulse(0 {vddd} {tstart+10*tpitch} 1n 1n 19n 1)
rdp0 dp0_src dp0_in 50
xbdp0 dp0_in 0 0 vddd vddd dp0 sky130_fd_sc_hd__buf_2
vdn10 dn10_src 0 pulse(0 {vddd} {tstart+11*tpitch} 1n 1n 19n 1)
rdn10 dn10_src dn10_in 50
xbdn10 dn10_in 0 0 vddd vddd dn10 sky130_fd_sc_hd__buf_2
vdn9 dn9_src 0 pulse(0 {vddd} {tstart+12*tpitch} 1n 1n 19n 1)
rdn9 dn9_src dn9_in 50
xbdn9 dn9_in 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
vdn8 dn8_src 0 pulse(0 {vddd} {tstart+13*tpitch} 1n 1n 19n 1)
rdn8 dn8_src dn8_in 50
xbdn8 dn8_in 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
vdn7 dn7_src 0 pulse(0 {vddd} {tstart+14*tpitch} 1n 1n 19n 1)
rdn7 dn7_src dn7_in 50
xbdn7 dn7_in 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
vdn6 dn6_src 0 pulse(0 {vddd} {tstart+15*tpitch} 1n 1n 19n 1)
rdn6 dn6_src dn6_in 50
xbdn6 dn6_in 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
vdn5 dn5_src 0 pulse(0 {vddd} {tstart+16*tpitch} 1n 1n 19n 1)
rdn5 dn5_src dn5_in 50
xbdn5 dn5_in 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2
vdn4 dn4_src 0 pulse(0 {vddd} {tstart+17*tpitch} 1n 1n 19n 1)
rdn4 dn4_src dn4_in 50
xbdn4 dn4_in 0 0 vddd vddd dn4 sky130_fd_sc_hd__buf_2
vdn3 dn3_src 0 pulse(0 {vddd} {tstart+18*tpitch} 1n 1n 19n 1)
rdn3 dn3_src dn3_in 50
xbdn3 dn3_in 0 0 vddd vddd dn3 sky130_fd_sc_hd__buf_2
vdn2 dn2_src 0 pulse(0 {vddd} {tstart+19*tpitch} 1n 1n 19n 1)
rdn2 dn2_src dn2_in 50
xbdn2 dn2_in 0 0 vddd vddd dn2 sky130_fd_sc_hd__buf_2
vdn1 dn1_src 0 pulse(0 {vddd} {tstart+20*tpitch} 1n 1n 19n 1)
rdn1 dn1_src dn1_in 50
xbdn1 dn1_in 0 0 vddd vddd dn1 sky130_fd_sc_hd__buf_2
vdn0 dn0_src 0 pulse(0 {vddd} {tstart+21*tpitch} 1n 1n 19n 1)
rdn0 dn0_src dn0_in 50
xbdn0 dn0_in 0 0 vddd vddd dn0 sky130_fd_sc_hd__buf_2

* dut with its loads: both input switches and the comparator
xbootp vdda 0 sample vinp topp xp bootstrap
xbootn vdda 0 sample vinn topn xn bootstrap
xdac topp topn xp xn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array
xsw vddd 0 vref dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 dac_switches
xcmp vdda 0 ibias 0 topp topn outp outn comparator
xloadp outp 0 0 vddd vddd outp_buf sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd outn_buf sky130_fd_sc_hd__buf_2

* bench bias for the comparator tail
xmbias ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias ibias 0 5u

.csparam tstart={tstart}
.csparam tpitch={tpitch}

.control
set num_threads=1
save v(topp) v(topn)
tran 0.1n 1.04u
let vdiff = v(topp) - v(topn)
shell rm -f steps.txt
let k = 0
repeat 22
  let tbefore = tstart + k*tpitch - 1n
  let tafter = tstart + k*tpitch + 18n
  meas tran vbefore find vdiff at=$&tbefore > /dev/null
  meas tran vafter find vdiff at=$&tafter > /dev/null
  echo $&k $&vbefore $&vafter >> steps.txt
  let vbefore = 0
  let vafter = 0
  let k = k + 1
end
.endc

.end
