.subckt bias_gen VDDA VSS PD IBIAS

* loop diode
XMPR pg pg VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA unit

* four-unit branch with source degeneration
XMPK1 NB pg NR VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 4 units
XMPK2 NB pg NR VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK3 NB pg NR VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPK4 NB pg NR VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS VDDA NR VSS sky130_fd_pr__res_high_po_0p35 l=31 $ 32 kOhm, sets 5 uA at tt

* nmos mirror closing the loop
XMND NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the mirrors stay saturated with pg and IBIAS near 0.33 V at ss_cold
XMNM pg NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The weak pull-up is four L=5 units in series rather than one L=20 device, whose model bin has
* a negative Pclm at ss and -40 C. The stack passes the same current within 2 %.
XMPS1 ns1 VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.4 to 0.8 uA over corners
XMPS2 ns2 VSS ns1 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS3 ns3 VSS ns2 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS4 NS VSS ns3 VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS1 NS NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once NB is up
XMNS2 pg NS pulldown VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pg down while NB is low
XMNS4 IBIAS NS pulldown VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and the output line with it
XMNS3 pulldown pdb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide and short, a few hundred ohms under XMNS2 and XMNS4

* power-down
* The start-up stays armed while NB is low, so XMNS3 opens its path rather than fighting the
* pull-ups on pg and IBIAS. NS is left high, because pulling it low would run the weak stack.
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter on vdda, drives four gates, long as the L=0.15 bin has a negative Eta0 at ss and ff
XPDP pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, leaks little with PD at vddd below vdda
XMPD pg pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, nothing pulls against it; long, so it leaks little into pg at ff_hot
XMND2 NB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMPD, holds the nmos mirrors off

* output diode
* The consumers mirror a diode of their own outside the loop. On the loop's gate line the
* comparator's filter caps, shorted onto IBIAS after release, settled with about 0.4 us at ff_hot,
* because the loop's own gain leaves a third of the diode's conductance to discharge them.
XMPO IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, the copy every consumer mirrors
XMNO IBIAS NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMNM
XMPU IBIAS pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMPD

* slew assist on the output
* After release the filter caps bring IBIAS back near VDDA, and one unit of sink would take
* about 1 us to pull them down at ss_cold. While a quarter-unit pmos on IBIAS passes less than
* 0.2 of a unit, det is low and XMBS pulls the line down. Near the operating point det sits high.
XMDS det IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter unit, senses IBIAS
XMDK det NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.2 unit, so det rises about a tenth of the overdrive above the operating point
XMDU det pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds det high in power-down
XMBN boost det VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter on vdda, long as the L=0.15 bin has a negative Eta0 at ss and ff
XMBP boost det VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ det swings to vdda, so no longer channel is needed
XMBS IBIAS boost VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ some tens of uA, weak enough that the line stops near the threshold

* estimated wire loads, 0.1 fF/um for local met1 and met2
CWPG pg VSS 2f $ 20 um over the diode, the four-unit gates, the mirror drain and the start-up
CWIB IBIAS VSS 1f $ 10 um over the output diode, its sink, the sense pmos and the pull-downs
CWIC IBIAS VSS 8f $ branch of the bias line to the comparator's filter, about 80 um
CWNB NB VSS 3f $ 30 um from the four-unit drains to the nmos mirrors, XMDK and XMNS1
CWNR NR VSS 1.5f $ 15 um from the four-unit sources to the resistor
CWNS NS VSS 1f $ 10 um from the pull-up stack to XMNS1, XMNS2 and XMNS4
CWS1 ns1 VSS 0.2f $ 2 um jumpers inside the stack
CWS2 ns2 VSS 0.2f
CWS3 ns3 VSS 0.2f
CWPL pulldown VSS 0.3f $ 3 um
CWPD PD VSS 8f $ power-down line from the logic, about 80 um
CWPDB pdb VSS 1.5f $ 15 um to XMNS3, XMPD, XMPU and XMDU
CWDET det VSS 0.5f $ 5 um
CWBST boost VSS 0.5f $ 5 um

.ends bias_gen
