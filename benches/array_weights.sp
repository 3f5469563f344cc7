array weights: each group of the extracted dac array stepped alone from bench drivers

.param tstart=40n tpitch=25n vref=0.8

* top plates and node x sampled to the common mode, then left floating
vbias bias_src 0 0.9
rbias bias_src bias 100
vsample sample_src 0 pwl(0 {vdd} 25n {vdd} 26n 0)
rsample sample_src sample 50
vsampleb sampleb_src 0 pwl(0 0 25n 0 26n {vdd})
rsampleb sampleb_src sampleb 50
xntp topp sample bias 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptp topp sampleb bias vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntn topn sample bias 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptn topn sampleb bias vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxp xp sample bias 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxp xp sampleb bias vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxn xn sample bias 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxn xn sampleb bias vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdda vdda 0 {vdd}

* comparator input pair
cloadp topp 0 40f
cloadn topn 0 40f

* bottom plates held at vref and dropped to ground one group at a time, p groups 10 to 0 then n
vbp10 bp10_src 0 pulse({vref} 0 {tstart+0*tpitch} 1n 1n 17n 1)
rbp10 bp10_src bp10 200
vbp9 bp9_src 0 pulse({vref} 0 {tstart+1*tpitch} 1n 1n 17n 1)
rbp9 bp9_src bp9 200
vbp8 bp8_src 0 pulse({vref} 0 {tstart+2*tpitch} 1n 1n 17n 1)
rbp8 bp8_src bp8 200
vbp7 bp7_src 0 pulse({vref} 0 {tstart+3*tpitch} 1n 1n 17n 1)
rbp7 bp7_src bp7 200
vbp6 bp6_src 0 pulse({vref} 0 {tstart+4*tpitch} 1n 1n 17n 1)
rbp6 bp6_src bp6 200
vbp5 bp5_src 0 pulse({vref} 0 {tstart+5*tpitch} 1n 1n 17n 1)
rbp5 bp5_src bp5 200
vbp4 bp4_src 0 pulse({vref} 0 {tstart+6*tpitch} 1n 1n 17n 1)
rbp4 bp4_src bp4 200
vbp3 bp3_src 0 pulse({vref} 0 {tstart+7*tpitch} 1n 1n 17n 1)
rbp3 bp3_src bp3 200
vbp2 bp2_src 0 pulse({vref} 0 {tstart+8*tpitch} 1n 1n 17n 1)
rbp2 bp2_src bp2 200
vbp1 bp1_src 0 pulse({vref} 0 {tstart+9*tpitch} 1n 1n 17n 1)
rbp1 bp1_src bp1 200
vbp0 bp0_src 0 pulse({vref} 0 {tstart+10*tpitch} 1n 1n 17n 1)
rbp0 bp0_src bp0 200
vbn10 bn10_src 0 pulse({vref} 0 {tstart+11*tpitch} 1n 1n 17n 1)
rbn10 bn10_src bn10 200
vbn9 bn9_src 0 pulse({vref} 0 {tstart+12*tpitch} 1n 1n 17n 1)
rbn9 bn9_src bn9 200
vbn8 bn8_src 0 pulse({vref} 0 {tstart+13*tpitch} 1n 1n 17n 1)
rbn8 bn8_src bn8 200
vbn7 bn7_src 0 pulse({vref} 0 {tstart+14*tpitch} 1n 1n 17n 1)
rbn7 bn7_src bn7 200
vbn6 bn6_src 0 pulse({vref} 0 {tstart+15*tpitch} 1n 1n 17n 1)
rbn6 bn6_src bn6 200
vbn5 bn5_src 0 pulse({vref} 0 {tstart+16*tpitch} 1n 1n 17n 1)
rbn5 bn5_src bn5 200
vbn4 bn4_src 0 pulse({vref} 0 {tstart+17*tpitch} 1n 1n 17n 1)
rbn4 bn4_src bn4 200
vbn3 bn3_src 0 pulse({vref} 0 {tstart+18*tpitch} 1n 1n 17n 1)
rbn3 bn3_src bn3 200
vbn2 bn2_src 0 pulse({vref} 0 {tstart+19*tpitch} 1n 1n 17n 1)
rbn2 bn2_src bn2 200
vbn1 bn1_src 0 pulse({vref} 0 {tstart+20*tpitch} 1n 1n 17n 1)
rbn1 bn1_src bn1 200
vbn0 bn0_src 0 pulse({vref} 0 {tstart+21*tpitch} 1n 1n 17n 1)
rbn0 bn0_src bn0 200

xdac topp topn xp xn bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 dac_array

.csparam tstart={tstart}
.csparam tpitch={tpitch}

.control
set num_threads=1
save v(topp) v(topn)
tran 0.1n 600n
let vdiff = v(topp) - v(topn)
shell rm -f steps.txt
let k = 0
repeat 22
  let tbefore = tstart + k*tpitch - 1n
  let tafter = tstart + k*tpitch + 16n
  meas tran vbefore find vdiff at=$&tbefore > /dev/null
  meas tran vafter find vdiff at=$&tafter > /dev/null
  echo $&k $&vbefore $&vafter >> steps.txt
  let vbefore = 0
  let vafter = 0
  let k = k + 1
end
.endc

.end
