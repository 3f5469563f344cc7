.subckt comparator VDDA VSS PD ASSIST IBIAS SAMPLE CLKC INP INN OUTP OUTN

* clock inverter
XCP clkb CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, edges well inside a half cycle
XCN clkb CLKC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load, edges well inside a half cycle

* tail: bias units, always on
* The tail is never switched. A switched tail jumps by some hundreds of millivolts at every CLKC
* edge and kicks the top plates through the input pair's gate-source capacitance, and the array
* passes that charge on to VREF just as the comparator decides. Evaluation starts when the
* reset switches let go of the first-stage loads.
XT1 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, twelve give 37 uA at ss_cold and 0.5 V, so the decision stays within 5 ns
XT2 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT9 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT10 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT11 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT12 tail pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
XIP fp INP tail VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt for 0.9 V at ss_cold, well at VDDA lifts the tail at 0.55 V hot, 8 um2 for offset, 17 to 35 fF of gate over corners while integrating and up to 64 fF once the first stage has run up
XIN fn INN tail VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* first-stage load and reset
XCFP fp VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ about 30 fF, with about 15 fF of drawn wiring on fp, sets the integration time and so the noise; 5 um gave a 5.7 ns decision at ss_cold once drawn
XCFN fn VSS sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XRP fp clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, clears the load well within the reset phase
XRN fn clkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, clears the load well within the reset phase

* second stage
XGP ap fp VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ trips at the nmos threshold while the input pair is still saturated, long for matching
XGN an fn VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ trips at the nmos threshold while the input pair is still saturated, long for matching
XLNP xp xn ap VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, referred to the input by the first-stage gain
XLNN xn xp an VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, referred to the input by the first-stage gain
XLPP xp xn VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, referred to the input by the first-stage gain
XLPN xn xp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, referred to the input by the first-stage gain
XPRP xp CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge only
XPRN xn CLKC VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge only

* buffers and nor latch
XBPP yp xp VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the latch state off xp
XBPN yp xp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the latch state off xp
XBNP yn xn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, keeps the latch state off xn
XBNN yn xn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, keeps the latch state off xn
XSP1 sp yp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized up to match the nmos pull-down
XSP2 OUTP OUTN sp VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized up to match the nmos pull-down
XSN1 OUTP yp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one buf_2 input of load
XSN2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one buf_2 input of load
XSP3 sn yn VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized up to match the nmos pull-down
XSP4 OUTN OUTP sn VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair sized up to match the nmos pull-down
XSN3 OUTN yn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one buf_2 input of load
XSN4 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, one buf_2 input of load

* local bias line
* The tail units swap gate charge with their gate line at every CLKC edge. The RC keeps that
* charge off IBIAS, which also biases the reference OTA, and holds the tail current steady.
* The group is placed last so that the mismatch samples keep their draws for the devices above.
XRB IBIAS pbias VSS sky130_fd_pr__res_high_po_0p35 l=95 $ about 100 kOhm, 230 ns with the caps and the tail gates, slow against the 32 MHz clock
XCB1 VDDA pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mos cap to VDDA, about 0.7 pF, inverted at every corner
XCB2 VDDA pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCB3 VDDA pbias VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
XPDN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter on vdda, drives one gate, long as the L=0.15 bin has a negative Eta0 at ss and ff
XPDP pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, leaks little with PD at vddd below vdda
XBU pbias pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, little leakage into pbias at ff_hot; the tail units off

* wake assist
* After power-down the filter caps start at VDDA, and their discharge through XRB pushes up to
* 12 uA into IBIAS for about 0.5 us, which moves the OTA's bias and VREF by up to 1 mV. While
* ASSIST is high an nmos shorts XRB, so pbias reaches IBIAS within tens of nanoseconds. ASSIST is
* also high in power-down, where both ends sit at VDDA and the switch passes nothing.
XMBA IBIAS ASSIST pbias VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10 kOhm at 0.5 V, its bin checks clean at ss -40 C and ff 125 C; placed last to keep the mismatch draws above

* tail dump while tracking
* SAMPLE dumps the tail current to ground, so the input pair holds no channel when the sampling
* switches open and each plate's charge depends on its own voltage alone. A pair still sharing the
* tail by the input there bends the transfer by about 1 LSB at ff_hot. The dump lets go at least
* 1.5 ns after the switches' gates pass 1.0 V and 11 ns before the first CLKC edge. The group is
* placed last to keep the mismatch draws above.
XDSP sd SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, sets the release delay; its bin checks clean at the three corners
XDSN sd SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1, as the w=0.42 and 0.5 bins have a negative Eta0 at ff
XDGP dump sd VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDGN dump sd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTD tail dump VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail within 10 mV of ground at ff_hot

.ends
