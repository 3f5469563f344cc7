# Design failures

Each entry gives what failed, its cause and the fix. The figures in it come from block runs with `signoff sim` at the corners named, made while each block was designed or drawn, from whole-converter runs of the dc deck at tt, and from `signoff run signoff/dac.toml` for the drawn array.

## Converter and measurements

### Whole-converter transient stalled at 0.4 ns

The first dc deck stopped with "timestep too small" at 0.4 ns, naming the first dac_bridge output. The logic wrapper then had one 35-bit output port, which the Icarus shim of d_cosim cannot carry (see the logic entry below), and it was split in two. The stall remained with the comparator of that time, went away with a placeholder load in its place, and did not return with the finished comparator, whose output latch is now driven through inverters. Its exact cause in the earlier comparator was not isolated. The logic's bridges were also set to start at 0 V (out_undef = 0), the reset state, so that no plate or clock starts at mid-rail. That change alone did not cure the stall.

### Line fitted through wrong codes

With a placeholder comparator every code read 0, yet the dc measurement reported an INL of 0 LSB, because a flat line fits six equal codes exactly. The measurement now fits no line while any conversion is bad, so the linearity rows fail with the function rows (test dc-flat-codes).

### Conditions reader called itself

The reader of the bench conditions was named read inside its namespace, so its own call to Tcl's read recursed into it and returned a wrong error. It is now conditions::load.

### A measurement test hung the suite

A new common-mode test stored its result in `first`, the global strobe time that the ripple tests read, and the ripple record builder then looped until the process was killed. The tests now keep their results in names of their own.

### Code bits read as glitching between strobes

In the dc record at tt, the code read from CODE[9:0] left its integer value for single 0.1 ns samples while VALID was low, which read as CODE[0] dropping. The record was written on a linearized 0.1 ns grid, and linear interpolation of the summed code vector between simulator points gave values such as 510.99999999 for 511, which a reader that truncates takes as a dropped bit. The outputs themselves do not glitch: the decks now write the simulator's own points, and in the dc record at tt (0.4 ns step) the code changes only at its twelve loads. Every strobed code was rounded and was never affected.

### dac_weights stopped at a clock edge with a 0.05 ns step

A trial of the dac_weights deck with its step at 0.05 ns, made to see whether the input gain had converged, stopped with "timestep too small" at a comparator clock edge of the conversion of +0.5 LSB at tt, both with the clock from a repeated piecewise-linear source and with the clock gated by a kit cell. The deck runs at 0.1 ns, where it completes. The input gain read 0.99635 at 0.1 ns and 0.99568 at 0.2 ns, so part of the gain is a simulation error of about 0.07 % per doubling of the step.

## Logic

### Weight table rejected by Icarus

The weights were first held in a packed-array localparam (`logic [1:12][9:0]`). Icarus Verilog 13 stops with "packed array parameters are not supported yet". The weighted sum is now written out as twelve selected constants, which Yosys and Icarus both accept.

### d_cosim hangs on a 35-bit output port

With `output wire [34:0] out_vec` the ngspice transient never progressed past the first output change, and a pass-through module showed the limit exactly: 32 output bits ran and 33 hung. The Icarus shim of d_cosim keeps each Verilog port in one 32-bit value word, so bits above 31 are lost and its output loop never terminates. The wrapper now splits the vector into `out_upper[34:32]` and `out_lower[31:0]`. The shim concatenates ports in declaration order, most significant bit first, so the ngspice bracket order is that of the 35-bit vector.

### Testbench faults found during bring-up

The decision patterns were first declared `[12:1]` and indexed by decision number, which reversed every pattern (720 read as 83). They are now declared `[1:12]` with decision 1 leftmost. A zero-argument function that tested the outputs for X reported unknown values while the same outputs printed as known, so the test now applies `$isunknown` to a wire. The CLKC pulse counter was not cleared by a mid-conversion reset and counted 19 pulses in the following conversion. It is now cleared on every cycle 0.

### Flow stopped on the power-down logic

The flow's slang front end stopped on the gated logic twice: it did not know the kit's clock gate (sky130_fd_sc_hd__dlclkp_1), and with the gate declared it rejected the release synchroniser and the wake and assist counts, whose flops have both an asynchronous set and clear ("multiple asynchronous loads unsupported"). Rewriting those flops with one asynchronous load whose value follows PD broke the logic testbench (8 of 111 checks), because Icarus runs an edge-triggered block once at the load's edge and misses a PD that rises while RST_N is already low. The flow now uses the stock Verilog front end, which reads the kit's Liberty cells and maps the nine set-and-clear flops to sky130_fd_sc_hd__dfbbp_1. The routed netlist, simulated with the kit's functional cell models in the logic testbench outside CI, passed its 111 checks.

### CLKC gate raced its clock after clock gating

On the first routed gated logic the CLKC gate (~CLK and the window) had -0.206 ns of hold at the slow corner. Clock tree synthesis balanced the gate's CLK input against the flops behind the clock gate with a chain of eleven delay buffers, so CLK reached the gate 0.2 ns after the window flop had switched, and CLKC could pulse at the start of cycle 4. CLKC now comes from a second kit clock gate on ~CLK enabled by the window, whose latch holds the window while CLK is high, and its AND with the window only clears CLKC at once in reset and power-down. The gate's own setup and hold checks replace the hand-made check of the flow's timing script.

### Clock tree kept drawing current in power-down

With clkbuf_16 cells throughout the clock tree the Liberty estimate of the logic in power-down at tt was 69.7 uW (38.7 uA at 1.8 V), of which 65 uW was the tree ahead of the clock gates, which keeps toggling with CLK running. About sixty sinks need no such drive, and the tree is now built from clkbuf_2 and clkbuf_4: 24.5 uW (13.6 uA), with more hold slack at both corners.

### A reset could cut the wake-up short

The first power-down logic cleared its release synchroniser with RST_N, so a reset while PD was released ended ASSIST and the wake-up count at once, and a reset during the count reloaded the one-slot reset count. A wake-up timer that only PD loads, counting on the gated clock, mends both, and a flag set at each end of sampling while the timer runs blocks that conversion's strobe. Such a timer has no defined state until PD has been high, because a power-up with PD low and RST_N low looks to the logic exactly like a reset held across a release. With PD low at power-up ASSIST stayed unknown in Icarus and VALID was unknown at every strobe slot. The converter therefore powers up with PD high, and every whole-converter deck and testbench starts in power-down. A list of weights as a packed-array parameter was refused by Icarus and by the flow's Verilog reader, so the weights are one flat vector.

## Reference buffer

### Well diodes broke the operating point

With the p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) given its area in um2, VREF settled 55 mV low and KCL at VREF and FB failed by up to 200 uA. The kit's series resistance of 900e-12 is divided by the area, which gives about 1e11 S inside the diode, and at that size the matrix loses every conductance below about 2e-5 S on the node. A DC sweep of the diode alone showed currents quantized in steps of 4 uA. The fix gives the p-well junctions a negligible area and carries the bottom capacitance as extra perimeter, equal at 1 V reverse. The substrate diode keeps its real area because its anode is at ground.

### Bias current low

The first resistor (38 kOhm) set 3.4 uA a unit at tt instead of 5 uA. The beta multiplier runs its PMOS in strong inversion, so the current goes as 1/R^2, and the resistor was cut to 32 kOhm (4.8 uA at tt, 3.1 uA at ss_cold, 7.4 uA at ff_hot).

### Loop gain shelf near 0 dB

With a 10 kOhm zero resistor the zero sat below the unity-gain frequency and the loop gain stayed flat near -0.7 dB from 30 to 100 MHz at ff_hot, although the phase margin read 108 degrees. The resistor was cut to 7 kOhm, which leaves a phase margin near 90 degrees and a gain margin of at least 16 dB at every corner.

### VREF slow after the M12 step at a crossing

At ff, 125 C, 1.71 V with resistors and capacitors high (make crossings), the VREF error over the integration windows was 0.76 mV, at the comparison after the M12 step. The step's droop of about 23 mV decayed with a time constant near 4.6 ns against 3.5 ns at ff_hot, because R2 is high there and the main follower runs at less current, and 15.6 ns later VREF was still off. An eleventh follower copy alone (330 uA) gave 0.59 mV. With the decoupling also cut from 14.5 to 12.7 pF the error is 0.43 mV, because at 15.6 ns the decay, not the droop, sets the error. The buffer's power at tt rose from 0.674 to 0.728 mW, and the reference ripple stays below 2.4 mV.

### Start-up device in an invalid model bin

The start-up pull-up of bias_gen (pfet_01v8, W = 0.42, L = 20) falls in a model bin whose Pclm is negative at ss and -40 C. ngspice's model check stops on it, and the sign-off runs with that check off, so nothing was reported. Four W = 0.42, L = 5 devices in series now pass 0.40, 0.55 and 0.72 uA into a grounded drain at ss_cold, tt and ff_hot, within 2 % of the old device, and the startup deck runs clean with the model check on at the three corners.

## Comparator

### Second stage decided before the first stage

The first cut was the direct complement of the NMOS double tail: PMOS devices gated by the first-stage outputs held the latch nodes high, and a clocked NMOS tail pulled them down. With only the device capacitance (about 5 fF) on the first-stage outputs, the latch resolved within 0.1 ns of the clock edge, on its own asymmetry, and read a -20 mV input as positive. At 0.55 V common mode the first-stage outputs also had to rise past the tail voltage before those PMOS devices turned off, so the differential collapsed first. The second stage was changed to a StrongARM-style latch whose NMOS inputs are driven by the first-stage outputs. It trips near the NMOS threshold while the input pair is still saturated, and MIM capacitors on the first-stage outputs set the integration time.

### Output latch loaded the latch nodes unequally

The NAND latch hung directly on the second-stage nodes, and its held state loaded them unequally, so a +0.14 mV input was read as negative. The latch nodes now drive a pair of inverters and a NOR latch, and +0.14 mV and -0.14 mV are both read correctly at the typical corner.

### Noise above the limit at ff_hot

An input pair of W=8 L=0.5 with its body tied to the tail, and 4 x 4 um load capacitors, gave 456 uV at ff_hot and 0.55 V common mode, against 450 uV. There the pair ran at gm/Id near 7, with the tail only about 0.2 V above the first-stage outputs at the end of integration. The body was moved to VDDA, so the body effect raises the tail at low common mode and high temperature while costing little at 0.9 V and ss_cold. The pair was widened to W=20 L=0.4 and the load capacitors to 5 x 5 um, which brought ff_hot to 263 uV.

### Transient stalled at a clock edge

The noise deck's transient with a 10 ps step stopped with "timestep too small" at the second clock edge. A 20 ps step runs through at every corner.

### Clock edges kicked the shared bias line

The comparator's tail units and the reference OTA were mirrored from one IBIAS line. At every CLKC edge the tail switch pulled the units' drains down about 0.33 V, IBIAS dipped about 78 mV, the OTA's output moved 11 mV and VREF moved up to 1.1 mV at tt within a few nanoseconds of the edge. The tail units now take their gate from a local line fed through about 100 kOhm of res_high_po and held by 2.4 pF of PMOS capacitance to VDDA. The dip on IBIAS fell to 3.3 mV at tt. The block bench vref_kick, which has no DAC switching, read only 0.38 mV before the change, so the dc deck's VREF error over the integration windows is the figure that shows the cure.

### Mismatch draws moved with the device order

With the filter devices placed first in the comparator, the offset sigma of 30 samples read 5.08 mV against 4.34 mV before. Devices added ahead of the others shift every sample's draws, so the samples were not the same parts. With the new devices placed last, 28 of the 30 offsets equal the earlier ones and sigma is 4.38 mV. Both draws are valid, so the 5 mV stretch row sits near its edge.

### Decisions slower without the kick

After the bias line was filtered, the decision time at 0.50 V common mode rose from 2.10 to 2.62 ns at tt and from 2.98 to 3.53 ns at ss_cold. The kick had briefly raised the tail current. The first decision at 0.9 V common mode and ss_cold now takes 5.31 ns, which has 127 LSB of redundancy behind it.

### VREF kicked by the tail switch at ff_hot

With the bias line filtered, the VREF error over the integration windows was 0.36 mV at tt and 0.18 mV at ss_cold but 0.81 mV at ff_hot, worst at the first comparison of each conversion. The record showed VREF rising 0.35 mV within 0.3 ns of the CLKC edge, together with a 3 mV rise of the top-plate common mode. The switched tail jumped at every edge and kicked the top plates through the input pair's gate-source capacitance, and the array passed the charge on to VREF, which the NMOS followers sink only slowly. At ff_hot the comparator decides within 0.6 ns, so the kick fell inside the window. The tail is now never switched and evaluation starts when the reset switches release the first-stage loads. The error at ff_hot fell to 0.18 mV, at about 30 uW more comparator power.

### Measure results read as figures

Every `meas` in the control section prints `name = value`, which the sign-off tool takes as a figure. Each measure is redirected to /dev/null, and only the figures themselves are echoed.

## DAC array layout

### Units placed on one spot

Magic refused every unit after the first with "Can't place a cell on an exact copy of itself" when each was placed from a degenerate box. Each unit is now placed from a zero-size box at the lower-left corner of the generator's outline, mirrored on the N side.

### Slivers on the spare units

The met4 that shorts a spare unit's plates covered the wrong span and left slivers 0.06 um from the contact strips (32 Magic errors, met4.2 and met4.5b). It is now painted from the unit's top edge to the next unit's.

### Floating substrate in the extraction

The first extraction tied every net's substrate capacitance to a floating node, which put node X and the bottom plates in series with each other. A p-tap stacked up to the ring on each side ties the substrate to VSS.

### Trim too large on node X

The schematic's trim (W = 4, L = 2.5) was sized against an estimated 12 fF on node X. On the extracted array it gave +0.57 % of LSB-array ratio error at tt. The generator's least length is 2 um, so the trim is now W = 2.5, L = 2, which gave +0.02 % after the met5 exits added about 1.6 fF on X.

### Magic found no technology file in CI

With an empty HOME and no PDK_ROOT the kit's Magic start-up file looked for its technology file in the wrong place. The Makefile passes PDK_ROOT and creates the build folder before the log is redirected.

### Via4 enclosure at the trunk exits

The met5 of the TOP and X exits did not enclose via4 enough (met5.3, four errors). It now extends 0.35 um below the via.

## Model and its benches

### Icarus rejected the parameter reader

The model's parameter reader first used a `case` on a string and a chained method call (`name.substr(7, ...).atoi()`). Icarus Verilog 13 compiled the chain as a syntax error and ran the string `case` with operand-width errors at every line, so every parameter stayed at zero and every code read 0. The reader now compares strings with `==` in an if chain and keeps each method result in a variable of its own.

### Block decks wrote into the project folder

The first model bench ran its block decks from the project root, so dac_weights wrote steps.txt there and the bench found no steps in its run folder. Each block deck now runs with its own run folder as the working folder.

### Model gain above the converter's

The first agreement runs gave 2, 2 and 3 LSB at tt, ss_cold and ff_hot, with the transistor codes about 0.5 % closer to mid-scale than the model's at +-0.55 to 0.63 V. The sampler bench now prints the held differential against the source after the switch opens (hold gain 0.9983 at tt), and the model scales the held input by it. ff_hot then read 2 LSB. About 0.3 % of gain difference is still unexplained by the block runs, so the agreement row is met with no margin.

### Steps read from zero input were not the steps of a conversion

dac_weights stepped each group alone from a zero input with an ideal VREF, so the 283 mV M12 step swung the comparator's input pair fully to one side and every other group read 0.1 to 0.24 % small against M12. The deck now switches the groups from the reference buffer in forced conversions at the converter's timing: one of +0.5 LSB and one of -0.5 LSB, after a settling conversion, so that every group steps once on each side from the state in which it steps in a conversion near mid-scale. Without the settling conversion the VREF error in the second conversion grew to 0.54 mV, because VREF had not recovered from the plates' return to VREF. Read this way at tt, M8 is 0.19 LSB over its ideal weight and M4 0.10 LSB under it with the array of the met4 grid, so the comparator's voltage-dependent input capacitance still shapes the steps at large residues.

### Model gain found in the input path

With its steps from the forced conversions and the hold gain of the sampler bench (0.9984 at tt), the model still read the three agreement inputs at tt 1 LSB further from mid-scale than the transistors at the two large inputs (128 against 129, and 954 against 953). Two forced conversions at +-90 % of full scale, added to dac_weights, leave a residue at their last decision that the steps and the VREF error do not explain. They give an input gain of 0.99635 at tt, 0.2 % below the hold gain, which is the charge that the top plate's voltage-dependent parasitics hold between the sampled voltage and the decisions. The model now takes this input gain and offset in place of the hold gain, and the three inputs agree exactly at tt.

### No planted circuit slip moved the model's SNDR below 55 dB

The model's SNDR at ff_hot has 3.7 dB of margin, and the comparator's noise must grow about 3.5 times to use it. These slips were simulated with comparator_noise or the model bench: first-stage load capacitors drawn 1 x 1 um (noise 358 uV at ff_hot, 1.75 times), input pair at W = 2 um (367 uV, 1.8 times), the tail's bias resistor returned to ground (291 uV), and the M12 ground switch at unit size (SNDR unchanged at 58.67 dB). Input pairs of W = 0.42 um gave 525 uV at ff_hot but no decision at ss_cold, and load capacitors of 15 x 15 um gave no decision at tt and ss_cold, where the bench stops on a failed measure, which is not a catch. Four more were tried afterwards: the load capacitors left out (379 uV at ff_hot, 1.9 times), second-stage input devices of nfet_01v8_lvt (224 uV), input pairs of L = 4 um (no decision at ss_cold) and tail units of L = 0.2 um (no decision at any corner). The noise follows the first stage's overdrive over its load capacitance and trip voltage, and no single slip found moves that ratio twelvefold while the comparator still decides at every corner. The planted fault of the model is instead a slip in a block that the model reads its weights from: the controls of the M4 and M3 groups crossed in the dac switches. dac_weights then reads the two steps swapped while every block deck runs, and the model's SNDR at ff_hot falls to 30.2 dB.

### Agreement missed at ss_cold

In the whole run of commit c577720, with every block of this change in, the agreement bench read 1, 4 and 1 LSB at tt, ss_cold and ff_hot against 2 LSB. At ss_cold the transistors gave 152, 571 and 930 for the model's 148, 567 and 930, and on the six dc inputs the model read 1 to 2 LSB below the transistors' 59, 241, 422, 604, 786 and 965. At tt the model matches the dc codes within 1 LSB. Three attempts are recorded.

1. The input gain and offset from forced conversions at +-90 % of full scale (entry above) took tt from 1 to 0 LSB on the earlier blocks, and left ss_cold at 4 LSB once the comparator of twelve tail units, the new sampler and the met4 grid were in.
2. The agreement deck at a 0.1 ns step gave 153, 571 and 930 at ss_cold, so the 0.4 ns step is not the cause.
3. The comparator's offset without mismatch at ss_cold is -0.32 mV with its inputs driven through 1 kOhm (half a ramp step, so none), which the model could not use. With its inputs held floating on 1.2 pF through switches that open 2 ns before each evaluation, as the top plates float, a trial deck at 0.9 V common mode read +3.52 mV on a rising ramp and -3.52 mV on a falling one at ss_cold, and 0.32 mV at tt. At 0.50 V it read 0.32 mV at ss_cold. Near 0.9 V and at ss_cold the comparator therefore keeps its previous decision for inputs within about 3.5 mV when its inputs float. Only the first decisions meet that common mode, and they have at least 63 LSB of redundancy, so this alone does not give the transistors' higher codes. Equalizing the second stage's nodes ap and an during reset, tried in the same deck, left the 3.52 mV unchanged.

In both whole-converter runs at ss_cold the last conversion, after which the input no longer changes, agrees within 1 LSB, while the earlier ones read 1 to 2 LSB higher in dc (input steps of 0.26 V to the next conversion) and 4 LSB higher in agreement (steps of 0.52 and 0.60 V), so the next attempt looks at what the input's change during a held conversion does there. A sampler trial that moved the input by 0.47 V 2 ns after the hold edge moved the held top plate by 0.31 to 0.41 % of that step at all three corners, so the switch's feedthrough alone is not peculiar to ss_cold. The row stays on the pending list with 4 LSB. The floating-input offset bench is the one planned for the drawn comparator's own row.

The cause was the benches' input step. The dc, agreement and dac_weights decks started each input step 2 ns after the start of the clock edge that ends tracking, 1.5 ns after the clock pin crosses mid-supply. In the converter SAMPLE falls 1.55, 1.68 and 1.46 ns after that crossing at tt, ss_cold and ff_hot, through the logic's output bridge and buffer, and the boosted gate passes 1.0 V about 0.35 to 0.45 ns later, so the switch was still on while the next input arrived, and at ss_cold each conversion took in about 1.2 % of it. The decks now step their inputs 12 ns after that edge. The sampler bench prints the aperture delay from the clock pin's edge, and the model samples its pins at that delay.

## MSB group matching of the drawn array

### M8 step above its share of M12

On the drawn array, array_msb_share read 0.205, 0.177 and 0.239 LSB at tt, ss_cold and ff_hot (`signoff run signoff/dac.toml` on commit 680d77e), against 0.05 LSB. M8 stepped 128.205 LSB against its share of 128, and M3 and M2 stood 0.064 and 0.055 LSB over theirs at tt. In the extracted netlist each M12 unit coupled 2.01 fF from its bottom plate to TOP and each M4 unit 2.00 fF, against 2.06 to 2.08 fF for M8, M3, M2 and M1. An extraction with every unit's bottom plate labelled apart showed the cause. The met4 TOP trunk added up to 0.24 fF to the units of the first row, the last unit of each column lacked about 0.1 fF because the met4 spine ended there, the units of the inner MSB column lacked 0.07 fF because the LSB array's X plates stand on their right, and each met1 track coupled 0.05 to 0.08 fF to the top plates of the next column. M12 and M4 hold most of the units of the outer columns. Every MSB unit now sits in a cell of a grounded met4 grid, whose bands between the columns also cover the tracks, and TOP is joined by met5 spines above the grid. A met5 trunk over the ring, 4.8 um above the first row, still gave that row 0.01 to 0.02 fF more in Magic's extraction, whose coupling halo is 8 um, so the trunk runs beyond the ring, 8 um clear of the first row, which adds 3.2 um to the array's height. The row then read 0.014, 0.012 and 0.015 LSB (commit 0b1da3e). The grid adds about 46 fF from TOP to VSS on each side, so the array's full scale in array_weights fell from 745.9 to 719.0 mV at tt.

### Grid too close to the contact strips

The first grid kept 0.3 um from the units' met4 contact strips. Magic found 1,982 met4.5b and 216 met4.5a errors and KLayout 76 m4.5ab errors, because the grid is wide metal and needs 0.4 um. It now keeps 0.4 um.

## Comparator on the bias generator

### Decision over 5 ns at ss_cold on bias_gen

With the noise and offset benches biased from bias_gen and the reference buffer, as in the converter, the decision time at 0.50 V common mode was 5.55 ns at ss_cold against 5 ns (comparator_noise, commit c945f1f), and 5.92 ns once the estimated wire loads were in. bias_gen gives 3.1 uA a unit at ss_cold against 4.8 uA at tt, so the eight tail units carried 24.8 uA, and the first stage took 4.6 ns to bring a latch node down. At 0.9 V common mode the tail units also leave saturation (0.16 V across them against 0.24 V of saturation voltage) and carry 22 uA. The tail now has twelve units, 37 uA at ss_cold, and decides in 4.30 ns there with the wire loads in. The comparator draws 79 uW at tt, the mean of the 30 offset samples, against 60 uW with eight units.

### VREF kick too small to be read at ss_cold

With eight tail units on bias_gen, vref_kick read 0.0101 mV at ss_cold (commit c945f1f). The sign-off tool took a figure that small against a 0.5 mV limit for one printed without its unit's prefix, so the row failed as not measured. With twelve tail units it reads 0.032 mV and is judged. A true kick of a few microvolts would fail the same way, so vref_kick_mv is now listed under the bench's as_printed.

### Offset sigma above the 5 mV stretch

The 30-sample offset sigma at tt read 5.19 mV with eight tail units on bias_gen (commit c945f1f) and 5.31 mV with twelve units and the wire loads (commit e16c2c0), against 4.53 mV on the ideal source, so the 8 mV row holds and the 5 mV stretch is missed. The bias generator and buffer now precede the comparator in the deck, as in adc_core, so every comparator device takes new draws. The same comparator placed ahead of them in the deck read 4.65 mV, and a sigma of 30 samples scatters by about 13 %. The spread comes from the samples rather than the bias, so the input pair was not enlarged, which would add to the top-plate load.

## Sampler

### Boosted nodes misplaced at 0.1 ns steps

The sampler bench first ran its transient at 0.1 ns steps with ngspice's default truncation control. At ff_hot and 1.89 V the trapezoidal rule rang at the sample edges and left gd at 2.53 V for the whole track, where a run at 5 ps steps keeps it below 1.7 V, and the largest device voltage moved by up to 0.2 V between step sizes. The bench now sets reltol to 1e-4 and trtol to 1. That agrees with the 5 ps run within 15 mV and takes about 30 s a run instead of six minutes.

### Bootstrap devices above their 1.95 V rating

With the comparator and buffer biased from bias_gen and the wire loads in, the largest device voltage of the bootstrap was 2.39 V at ss_cold, 2.37 V at tt and 2.32 V at ff_hot, all at 1.89 V (commit 78b774c). Two edges set it. At the start of tracking XMQ released q before the gate was up, so q floated while p charged the gate and fell to -0.5 V with z behind it, which put 2.4 V across XMZP and 2.1 V between gate and source of XMZQ. At the start of hold XMGD pulled gd to ground within 40 ps while the gate was still at 2.97 V, so XMGC saw 2.28 V drain to source at ss_cold. The sample edges also kicked sampleb and z 60 to 80 mV past the rails, and top's 0.75 V step in the bench pulled the gate below ground, each worth 1.95 to 1.98 V at 1.89 V.

### First attempt: a slower gd discharge

XMGD at W = 0.42, L = 0.4 brought XMGC to 1.97 V at ss_cold, but it then held the gate so weakly in hold that top's step pulled the gate to -0.08 V (1.97 V from vdda to the gate at ff_hot), and q still fell to -0.16 V at the start of tracking (2.05 V on XMZP). Returning XMGD to q instead of ground kept XMGC below 1.9 V, but the gate then stayed up while XMQ and XMVQ fought over q, the input dipped 60 mV before the switch opened, and the hold gain fell to 0.978 at ss_cold and 1.71 V.

### Second attempt: XMQ released after the boost

A weak XMIN (W = 0.42, L = 0.6) held sampleb, and so XMQ, until the gate was up, and a wider XMQ (W = 4) raised q's floor to -0.08 V. The wider XMQ then pulled q down faster than the gate fell at the hold edge, so XMVQ saw 2.23 V from gate to drain at ss_cold, and the weak XMIN let sampleb fall 0.12 V below ground as sample fell (2.01 V on XMIP).

### Third attempt: q tied to the input from the sample level

XMVS, a switch from q to the input on the sample level, feeds the gate charge from the input and keeps q within 50 mV of ground, and a 20 fF capacitor on sampleb removed its kicks. The cascode race at the hold edge remained: a gd that falls slowly enough for XMGC left the gate held weakly or above q, and the best sizes stayed between 1.95 and 2.0 V at ss_cold or ff_hot.

### Fix: gd held at vdda on its own capacitor

XMGU now holds gd at vdda while tracking and a 20 fF capacitor paces its fall at the hold edge, so the gate first follows p and q down and XMGC then takes over at W = 4 with full drive. In hold XMGD (W = 1) grounds the gate firmly. XMCH at W = 5 holds p at vdda while XMVS lifts q, XMZQ is an lvt device so that z falls before q rises, and a 2 kOhm poly resistor softens the sample edge at the gates. A 4 kOhm resistor let q and z lift the gates' sample node to 1.95 V at ff_hot, so it was halved. The boost capacitor went from 12 x 12 to 14 x 14 um to keep the gate drive above 1.4 V at ff_hot and 1.71 V. At 15 x 15 um the worst device voltage rose by 20 mV with the boost, so it stayed at 14 um. On commit 6747bc2 the largest device voltage is 1.945, 1.946 and 1.946 V at ss_cold, tt and ff_hot (1.89 V), and the least gate drive is 1.428 V at ff_hot and 1.71 V. The margin to 1.95 V is 4 mV.

### Sampler bench closer to the converter, and the margin won back

The sampler bench now drives SAMPLE as the converter does, from the clock pin through the kit buffer, the bridges and a flop that stands for the logic, with every p group on its own buffer. On that bench the unchanged bootstrap read 1.953 V at ss_cold and 1.89 V (XMVQ gate to drain), over the rating. Each of the following was run at 1.71 and 1.89 V at every corner and missed. XMZP at W = 0.5 alone took XMVQ to 1.945 V, but the sample node, with less gate load, rose with q to 1.955 V at ff_hot. XMVS at W = 1.0 let q and z dip below ground at the start of tracking (1.970 V on XMZP) and cut the gate drive to 1.448 V. A 1.5 or 1 kOhm input resistor sharpened the edge that kicks p (1.952 V on XMPG and XMCH at tt). XMCH at W = 7 loaded p with its well (gate drive 1.414 V). A capacitor on the sample node alone slowed the edge, so q and z dipped again (1.951 and 1.963 V). The fix combines a 10 fF capacitor on the sample node with XMVS at W = 1.7 and XMZP at W = 0.5: 1.934 V at tt and 1.89 V, 15 mV under the rating, with the least gate drive 1.432 V at ff_hot and 1.71 V. It moves the aperture delay later by 30 to 80 ps.

### Bootstrap over its rating at a crossing

With the sampler bench closer to the converter, the crossing ff_hot_passives_high (ff, 125 C, resistors and capacitors high) read 1.9514 V on XMZP of the N switch at VDDA 1.89 V (make crossings on commit 1ed2c2f), while the three corners stayed within 1.9345 V. The larger poly resistor and MIM capacitor on the sample input slow the edge that starts tracking, so q is left with neither XMQ nor XMVS holding it while p charges the gate, and q and z fall 60 to 80 mV below ground. Run on the sampler deck at the three corners and the three crossings at 1.71 and 1.89 V: a 4 x 4 um capacitor on SAMPLEB (1.9490 V, least gate drive 1.416 V), XMIN at W = 0.6 (1.9480 V, 1.411 V) and a 1.6 kOhm input resistor (1.9503 V) each left under 2 mV. XMVS at W = 2.2 gave 1.9423 V and 1.423 V. The fix is XMVS at W = 2: 1.9391 V at tt and 1.89 V, the worst of the twelve runs, with the least gate drive 1.427 V at ff_hot and 1.71 V.

## Power-down and wake

### Start-up slowed at ff_hot by the X1 pull-up

With PD low, the startup bench read 1.55 us at ff_hot against 1.28 us before the power-down devices were added (first draft of those devices, before commit f832703). Each new device was removed in turn, and only the OTA's X1 pull-up mattered. At L=0.15 it leaks into the high-impedance first-stage output at 125 C, and while the bias was still low it held VREF about 1 mV lower 1.4 us into the ramp, so VREF left its 1.5 mV band again after first entering it. At L=0.5 the figure is 1.29 us. Every pull-up and pull-down on a node that carries signal while the converter is awake is now L=0.5.

### Power-down inverters in invalid model bins

With the model parameter check on, the inverters' nfet at W=0.42 and L=0.15 reported a negative Eta0 at ss_cold and ff_hot, and their pfet at L=1 an A2 above 1 at ss_cold (commit f832703). They are now L=0.5 and L=0.8, and the check reports nothing from the new devices at tt, ss_cold and ff_hot (commit 2755c6d).

### Wake deck stopped on a time reversal in d_cosim

The first whole-converter wake run at tt (0.4 ns steps) ended with "time reversal in Icarus Shim VPI" 2 ns after PD rose, and signoff voided it, although its figures read right (pd_current 4.4 nA, wake 2.608 us, code error 0). PD reaches the analog pull-downs and the logic's input bridge within the same few tens of picoseconds, so the solver rejects a step just after the logic has run ahead, and d_cosim's Icarus shim cannot back up. At 0.2 ns steps tt still stopped at the PD rise (ss_cold ran through). With breakpoints every 20 ps over 3 ns at each PD edge, from a guard source that loads nothing, the PD rise ran through at 0.4 ns, but tt and ff_hot then stopped in the first conversion after release (at 0.39 and 0.33 us), where the comparator decides on a bias still settling. The deck now runs at 0.2 ns with the guards.

### VREF slow after release at ff, 125 C, 1.71 V with passives high

At the crossing ff_hot_passives_high the wake deck read a VREF error of 0.583 mV over the first valid conversion's windows against the project's 0.5 mV, with a settle time of 2.28 us (make crossings on commit 59259c0). A rerun with the buffer's nodes saved showed GATE and G2 settled within 0.7 us of the release, while FB, and VREF with it, crept up by 1 mV over the next 1.5 us. The bias line IBIAS was still 63 mV above its final 0.487 V at 1 us and 8 mV at 2.1 us: the comparator's bias filter caps, held at VDDA in power-down, discharged through the 100 kOhm filter resistor into IBIAS, and the OTA's systematic offset followed its bias current. The fix shorts the filter resistor with an nmos while ASSIST is high, so the caps reach IBIAS within tens of nanoseconds of the release. At the same point the VREF error is now 0.453 mV with a settle time of 1.78 us, and the settle time at tt and ss_cold fell from 0.967 and 1.217 us to 0.749 and 0.717 us (signoff run and make crossings on commit 2775456). A tail of about 0.3 mV is left at that crossing 1.6 us after release, whose cause was not traced.

### Bias line too slow for a 51-clock wake-up

A wake-up of 51 clocks puts the first valid conversion's first integration window about 1.2 us after the release, and the project row wake_margin wants VREF settled 0.2 us before it. On commit 2775456 VREF settled 0.749, 0.717 and 0.936 us after release at tt, ss_cold and ff_hot, and 1.78 us at the crossing ff_hot_passives_high. The comparator's filter capacitors, shorted onto IBIAS by ASSIST, sat on the bias loop's own gate line, and the loop's gain left about a third of its diode's conductance to discharge them, so the line took about 0.4 us at ff_hot and the OTA's offset followed its current. An output diode outside the loop alone, with one unit of sink, took about 1 us to pull the capacitors down and gave 2.217 us at ss_cold. A slew assist sensing IBIAS with a whole-unit pmos stopped short of the operating point and gave 0.87 us at ss_cold. An estimated 10 fF on the PD line stopped the wake deck with "timestep too small", and the estimate is now 8 fF. The fix is the output diode with a slew assist that senses IBIAS with a quarter-unit pmos against 0.2 of a unit, so it pulls the line down only until it nears its operating point: 0.436, 0.717 and 0.248 us at the three corners, and at most 0.780 us at the crossings, at ff_hot_split_supply (signoff run and make crossings on commit 1ed2c2f).

## Comparator and bootstrap layout

### Rule errors of the first drawn cells

The first comparator script drew its vias as large as their landing pads and gave 974 via.5a, 353 via2.4a and 108 met3.4 errors in Magic. The cuts of via1, via2 and via3 are now 0.26, 0.28 and 0.32 um inside pads of 0.32, 0.38 and 0.4 um. The generator's gate contacts on devices up to L = 0.4 um are below the met1 minimum area when nothing lands on them (102 met1.6 errors), so every unused one is grown 0.07 um away from the channel. Devices that abut on a shared guard ring put two contact grids out of step on the ring (50 licon.2 errors in the bootstrap), so the right-hand device of each abutted pair draws no ring contacts (glc 0), and in the comparator the filter capacitors stand 0.74 um apart and the reset switch 0.6 um off the gain pair. The load capacitor's capm came within 1.34 um of the end of the INP riser (capm.11) until both load capacitors moved outward.

### Nets joined only through a well

LVS found the gate of XCB3 open, because the pbias riser stopped 0.6 um short of its contact, and found the power-down pfets' n-well and the tail row joined to VDDA only through the well, because the filter capacitors' ring metal stops short of the corners. A met1 strap along the capacitor column now joins both VDDA rails, and XBU's source is bridged to its ring.

### Bias resistor short in one snake

The generator's 5 x 19 um snake of the comparator's 95 um filter resistor extracts as l = 91.36 um, because the bends count less than their length. The resistor is drawn as five straight 19 um bars joined in metal, which LVS merges into the schematic's one device. At tt the five bars simulate 109.1 kOhm against 106.2 kOhm for one piece, because of each bar's end resistance.

### Clock coupling unequal on the latch

The first track order above the latch put CLKC beside xp only, with 1.14 fF from CLKC to xp against 0.62 fF to xn. The tracks now run OUTP, xp, CLKC, xn, OUTN, and every riser and drain stub crosses the same tracks on both halves, which gives 0.93 and 0.97 fF and 10.14 and 10.15 fF on xp and xn.

### Comparator decision over 5 ns once drawn

The extracted comparator decided in 5.74 ns at ss_cold and 0.5 V common mode against the specification's 5 ns, up from 4.30 ns on the schematic. fp and fn carry about 15 fF of drawn wiring and junctions against the 2 fF estimate, and the latch nodes about 10 fF against 1.2 fF. A 4 um load capacitor gave 4.82 ns and a 3.5 um one 4.42 ns, at 229 and 242 uV of noise at ff_hot. The load capacitors are now 3.7 um, which gives 4.53 ns and 239 uV (signoff sim of comparator_noise on the extracted cell).

### Bootstrap strips coupled along their length

The first bootstrap drew met1 over the whole length of every source and drain strip, which gave 4.86 fF on the boosted gate, 1.40 fF from G to P and 1.45 fF from TOP to VIN. The met1 now covers only the contacted part of each strip, which gives 3.62, 0.94 and 0.68 fF. The gate drive at tt is 1.541 V against 1.561 V on the schematic, mainly from the well of XMCH and XMPG on P and the capacitor plates' own parasitics, and the SI and SAMPLEB nodes carry about 5 and 6.5 fF against estimates below 1 fF, which delays the aperture by about 60 ps.

### Input steps read as DAC steps

With the drawn bootstrap, dac_weights read the first two steps of the N side 0.1 LSB apart from the P side at every corner, and weight_residual rose to 0.259 LSB at ss_cold against the project's 0.2 LSB. The bench set each input 12 ns after the sample edge of the conversion before, so the step to +90 % of full scale fell in the first decisions of a measured conversion, and the switch's drawn 0.68 fF from TOP to VIN carried it into the held top plate. With that capacitor taken out of the extracted netlist by hand the two sides agreed again. The inputs are now set half a period into their own conversion's tracking, which gives 0.021, 0.154 and 0.062 LSB at tt, ss_cold and ff_hot (signoff sim of dac_weights).

### LSB-array steps large once the switch was drawn

The drawn bootstrap put 0.44 fF between TOP and X, mostly inside the join switch XMX, and that capacitance adds to the bridge. The L16 step came out 0.1 LSB over its weight at every corner (0.22 LSB at ss_cold) and the bridge ratio error went from -0.11 % to -0.45 % at tt. Without the X exit's met1 run the coupling is still 0.29 fF, so the run stays and an 8 fF capacitor on X (XCX) takes the ratio back: -0.04 to +0.15 % over the corners, and the L16 step within 0.06 LSB of its weight.

### VREF kick doubled by the drawn comparator

The drawn comparator doubled the VREF error over the integration windows at ff_hot, from 0.18 to 0.37 mV. The dc deck at ff_hot gave 0.368 mV with only the comparator drawn and 0.181 mV with only the bootstrap drawn. With the couplings from INP and INN to fp and fn taken out of the extracted netlist by hand it gave 0.263 mV, with those to the tail 0.348 mV and with the one between the inputs 0.352 mV. A bare input finger alone extracts 0.15 fF from drain to gate. In the wake bench, windows that had sat near 0.3 mV crossed 0.5 mV: the window after the M12 step of the second conversion after release and the last two windows just after ASSIST fell at 1.0 us. With the wake-up of 51 clocks, wake_margin fell to 0.156 us at ff_hot (signoff run) and to 0 at the crossing ff_hot_low_supply (signoff sim of wake).

The first attempt was the cell as drawn (0.156 us at ff_hot). The second moved the INP and INN risers outside the dummies' VDDA straps, which took the coupling from INP to fp from 1.62 to 1.10 fF but left the settle time at 1.061 us and the margin at 0.156 us (VREF error 0.349 mV). The third, which stands, ends ASSIST after 24 clocks (0.75 us) instead of 32, so the disturbance of its falling edge has passed 0.47 us before the first valid conversion. The margin is then 0.375 us at ff_hot and at ff_hot_low_supply and 0.437 us at tt (signoff sim of wake).

### Wake deck stopped at a crossing with drawn cells

At the crossing ff_hot_passives_high the wake deck stopped 77 ns after the release with "time reversal in Icarus Shim VPI", with ASSIST at 32 clocks and at 24 alike. The first conversions after release decide on a bias that is still coming up, and their slow comparator edges reach the logic's input bridge. Breakpoints every 50 ps for 200 ns after the release, from a guard source that loads nothing, let that run through (margin 0.75 us, 654 s of analysis time), but the ff_hot corner then stopped on "timestep too small" at the same instant, 77 ns after the release, where it had run through without the guard. The guard is not kept, and the crossing ff_hot_passives_high has no wake figures (doc/crossings.md).

## SNDR near Nyquist on transistors

### Transistor SNDR near Nyquist below the model's

With the nyquist bench (64 conversions of a -1 dBFS sine at 968.75 kHz, run as four pieces of 16 after the wake-up, 1 kOhm and 5 pF at each pin), the converter on transistors gave 52.41 dB at ff_hot, while the model fed the same pin voltages gave 60.86 dB (signoff sim of nyquist at ff_hot on commit 9e13d6f with the bench added). No code differed from the model's by more than 2 LSB, but the transistors' codes lay on an odd S about the sine, which the model, linear in its input, did not have.

### Input pair steering the tail while sampling

The comparator's tail is never switched, so when the sampling switches open the input pair shares the tail current by the input, and the differential gate charge that the top plates hold stops growing once one side turns off. A quasi-static sweep of the differential input on the extracted comparator of commit 9e13d6f in reset at ff_hot, a deck run by hand that integrates the charge that each input draws, left up to 0.98 LSB about a straight line (+0.65 LSB at +0.3 V, -0.68 LSB at +0.6 V), and 0.004 LSB with the tail held at ground. SAMPLE now dumps the tail current to ground, and an inverter pair releases the dump after the switches have opened. A pull-up of W = 0.42 and L = 2 um with a 2 x 2 um capacitor released it 1.74 ns after SAMPLE fell at ff_hot, but that bin has a negative Eta0 at ss_cold. At L = 4 um with the capacitor the release came 8.1 ns after SAMPLE at ss_cold, and the tail reached 0.9 V only 6.9 ns before the first CLKC edge. Without the capacitor the release comes 1.9 ns (ff_hot) to 3.3 ns (ss_cold) after SAMPLE, 1.6 to 2.6 ns after the switches' gates pass 1.0 V (converter decks of 40 periods at ff_hot and ss_cold, run by hand on the extracted netlists of commit 9e13d6f with the dump added to the comparator's netlist).

### Weights fitted to steps in volts

With the tail on between decisions, the pair's share of it follows the residue, and each plate's capacitance moves from 21 to 41 fF (the same sweep). dac_weights read the steps in volts in that state, up to 0.37 LSB from binary at ff_hot (signoff sim of nyquist at ff_hot on commit 9e13d6f, its block run of dac_weights), and the logic's first two weights, 385 and 257, had been fitted to them. The decisions follow the plates' charge, whose steps are binary. With the dump in place and those weights, the four pieces gave 59.68 dB at ff_hot, 57.77 dB at tt and 57.01 dB at ss_cold. Their codes recomputed for 384 and 256 from the first two decisions of the same runs gave 60.15 dB at tt and 58.79 dB at ss_cold, and 61.81 dB at ff_hot with the final release delay. These were runs of the four pieces by hand on the extracted netlists of the run above, with the dump added to the comparator's netlist. dac_weights now holds the tail dumped, where the steps lie within 0.04 LSB of binary at ff_hot (signoff sim of nyquist on the drawn dump), and the logic's weights are binary again.

### Model and transistors one LSB apart

In the first signoff sim of nyquist with the dump and the binary weights, before the nominal full scale moved from 718.7 to 716.1 mV, the record at ss_cold read 58.97 dB on transistors against 61.01 dB for the model without its noise on the same pins, and 11 of the 64 codes differed by one LSB, scattered over the input with both signs. A rerun of the first piece at ss_cold with every plate control saved showed decisions 9, 10 and 12 resolved low for residues of +0.03 to +0.12 mV read 0.5 ns before their CLKC edge. Neither the VREF rise inside those windows (0.11 to 0.17 mV, acting on the plates still on VREF), nor a comparator offset of -0.1 to +0.2 mV, nor a feedthrough from the moving input of up to 0.4 % added to the model made its codes follow the transistors' (11 to 61 codes then differed). In the CI run named in the README the silent model and the transistors differ in 15 to 18 codes at every corner, and their SNDR lies within 0.8 dB (59.37 against 60.15 dB at ss_cold). The cause of the single-LSB differences is not traced, so the model carries no term for it, and on a 64-conversion record it can part from the transistors by about 2 dB either way.
