# Design failures

Each entry gives what failed, its cause and the fix. The figures in it come from block runs with `signoff sim` on the schematic at the corners named, made while each block was designed, and from the first whole-converter runs of the dc deck at tt.

## Converter and measurements

### Whole-converter transient stalled at 0.4 ns

The first dc deck stopped with "timestep too small" at 0.4 ns, naming the first dac_bridge output. The logic wrapper then had one 35-bit output port, which the Icarus shim of d_cosim cannot carry (see the logic entry below), and it was split in two. The stall remained with the comparator of that time, went away with a placeholder load in its place, and did not return with the finished comparator, whose output latch is now driven through inverters. Its exact cause in the earlier comparator was not isolated. The logic's bridges were also set to start at 0 V (out_undef = 0), the reset state, so that no plate or clock starts at mid-rail. That change alone did not cure the stall.

### Line fitted through wrong codes

With a placeholder comparator every code read 0, yet the dc measurement reported an INL of 0 LSB, because a flat line fits six equal codes exactly. The measurement now fits no line while any conversion is bad, so the linearity rows fail with the function rows (test dc-flat-codes).

### Conditions reader called itself

The reader of the bench conditions was named read inside its namespace, so its own call to Tcl's read recursed into it and returned a wrong error. It is now conditions::load.

## Logic

### Weight table rejected by Icarus

The weights were first held in a packed-array localparam (`logic [1:12][9:0]`). Icarus Verilog 13 stops with "packed array parameters are not supported yet". The weighted sum is now written out as twelve selected constants, which Yosys and Icarus both accept.

### d_cosim hangs on a 35-bit output port

With `output wire [34:0] out_vec` the ngspice transient never progressed past the first output change, and a pass-through module showed the limit exactly: 32 output bits ran and 33 hung. The Icarus shim of d_cosim keeps each Verilog port in one 32-bit value word, so bits above 31 are lost and its output loop never terminates. The wrapper now splits the vector into `out_upper[34:32]` and `out_lower[31:0]`. The shim concatenates ports in declaration order, most significant bit first, so the ngspice bracket order is that of the 35-bit vector.

### Testbench faults found during bring-up

The decision patterns were first declared `[12:1]` and indexed by decision number, which reversed every pattern (720 read as 83). They are now declared `[1:12]` with decision 1 leftmost. A zero-argument function that tested the outputs for X reported unknown values while the same outputs printed as known, so the test now applies `$isunknown` to a wire. The CLKC pulse counter was not cleared by a mid-conversion reset and counted 19 pulses in the following conversion. It is now cleared on every cycle 0.

## Reference buffer

### Well diodes broke the operating point

With the p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) given its area in um2, VREF settled 55 mV low and KCL at VREF and FB failed by up to 200 uA. The kit's series resistance of 900e-12 is divided by the area, which gives about 1e11 S inside the diode, and at that size the matrix loses every conductance below about 2e-5 S on the node. A DC sweep of the diode alone showed currents quantized in steps of 4 uA. The fix gives the p-well junctions a negligible area and carries the bottom capacitance as extra perimeter, equal at 1 V reverse. The substrate diode keeps its real area because its anode is at ground.

### Bias current low

The first resistor (38 kOhm) set 3.4 uA a unit at tt instead of 5 uA. The beta multiplier runs its PMOS in strong inversion, so the current goes as 1/R^2, and the resistor was cut to 32 kOhm (4.8 uA at tt, 3.1 uA at ss_cold, 7.4 uA at ff_hot).

### Loop gain shelf near 0 dB

With a 10 kOhm zero resistor the zero sat below the unity-gain frequency and the loop gain stayed flat near -0.7 dB from 30 to 100 MHz at ff_hot, although the phase margin read 108 degrees. The resistor was cut to 7 kOhm, which leaves a phase margin near 90 degrees and a gain margin of at least 16 dB at every corner.

## Comparator

### Second stage decided before the first stage

The first cut was the direct complement of the NMOS double tail: PMOS devices gated by the first-stage outputs held the latch nodes high, and a clocked NMOS tail pulled them down. With only the device capacitance (about 5 fF) on the first-stage outputs, the latch resolved within 0.1 ns of the clock edge, on its own asymmetry, and read a -20 mV input as positive. At 0.55 V common mode the first-stage outputs also had to rise past the tail voltage before those PMOS devices turned off, so the differential collapsed first. The second stage was changed to a StrongARM-style latch whose NMOS inputs are driven by the first-stage outputs. It trips near the NMOS threshold while the input pair is still saturated, and MIM capacitors on the first-stage outputs set the integration time.

### Output latch loaded the latch nodes unequally

The NAND latch hung directly on the second-stage nodes, and its held state loaded them unequally, so a +0.14 mV input was read as negative. The latch nodes now drive a pair of inverters and a NOR latch, and +0.14 mV and -0.14 mV are both read correctly at the typical corner.

### Noise above the limit at ff_hot

An input pair of W=8 L=0.5 with its body tied to the tail, and 4 x 4 um load capacitors, gave 456 uV at ff_hot and 0.55 V common mode, against 450 uV. There the pair ran at gm/Id near 7, with the tail only about 0.2 V above the first-stage outputs at the end of integration. The body was moved to VDDA, so the body effect raises the tail at low common mode and high temperature while costing little at 0.9 V and ss_cold. The pair was widened to W=20 L=0.4 and the load capacitors to 5 x 5 um, which brought ff_hot to 263 uV.

### Transient stalled at a clock edge

The noise deck's transient with a 10 ps step stopped with "timestep too small" at the second clock edge. A 20 ps step runs through at every corner.

### Measure results read as figures

Every `meas` in the control section prints `name = value`, which the sign-off tool takes as a figure. Each measure is redirected to /dev/null, and only the figures themselves are echoed.
