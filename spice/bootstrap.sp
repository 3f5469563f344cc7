* bootstrapped nmos input switch with the node-x join on the same boosted gate

.subckt bootstrap VDDA VSS SAMPLE VIN TOP X

* sample input
* The sample edge reaches the gates through a short poly resistor and a small capacitor. A bare
* buffer edge kicks sampleb, z and p up to 80 mV past the rails through the gate overlaps, over
* the 1.95 V rating.
XRSI SAMPLE SI VSS sky130_fd_pr__res_high_po_0p35 l=2 $ about 2 kOhm, longer lets q and z lift si past the rail
XCSI SI VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ about 10 fF, without it the rise of q lifts si 60 mV past the rail at ff_hot

* sample inverter
XMIP SAMPLEB SI VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN SAMPLEB SI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCSB SAMPLEB VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF, holds q low through the boost and paces its fall in the hold

* boost capacitor, bottom plate on the driven node q
* 400 fF against about 50 fF on the boosted nodes keeps the gate drive above 1.4 V at 1.71 V,
* and no larger, because the worst device voltage at 1.89 V rises with the boost
XCB P Q sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* hold: q to ground and p charged to vdda
XMQ Q SAMPLEB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* well on p, the highest node in both phases
XMCH P G VDDA P sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds p at vdda while xmvs lifts q ahead of the boost

* track: p onto the gate, q onto the input
XMPG G Z P P sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVQ Q G VIN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Q is also tied to the input from the sample level, before the gate is up. Without it q floats
* while p charges the gate, and falls to -0.5 V with z behind it.
XMVS Q SI VIN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrower lets q and z dip below ground on the slow edge with passives high, wider lifts q and p at the start of the boost
* z follows q during tracking, so the p-to-gate switch sees only vdda across its oxide
XMZQ Z SI Q VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: z falls before xmvs lifts q
XMZP Z SI VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so z rises later at the hold edge and the gate follows p further down before xmpg opens

* gate discharge, cascoded so no device sees the boosted gate across it
* Gd is held at vdda while tracking and falls on its own capacitor at the hold edge, so the gate
* first comes down with p and q, and gd never drops more than 1.95 V below the gate.
XMGC G VDDA GD VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the gate follows gd down
XMGD GD SAMPLEB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at ground when top steps down 0.75 V
XMGU GD SAMPLEB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges gd and the cap in well under a clock
XCGD GD VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF, sets the fall of gd against the fall of q

* input switch: about 2.7 pF a side (top plate with node x) settles in well under a clock
XMS TOP G VIN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* x join: carries the 1.6 pF of the lsb array, small to keep its junction off node x
XMX X G TOP VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* x trim
* The drawn join switch couples about 0.4 fF from top to x, which adds to the bridge and makes
* every lsb-array step about 0.3 % large. A small capacitor on x takes the ratio back.
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 $ about 8 fF, -0.1 lsb on the l16 step

.ends bootstrap
