# Comparator design failures

## Second stage decided before the first stage

The first cut was the direct complement of the NMOS double tail: PMOS devices gated by the first-stage outputs held the latch nodes high, and a clocked NMOS tail pulled them down. With only the device capacitance (about 5 fF) on the first-stage outputs, the latch resolved within 0.1 ns of the clock edge, on its own asymmetry, and read a -20 mV input as positive. At 0.55 V common mode the first-stage outputs also had to rise past the tail voltage before those PMOS devices turned off, so the differential collapsed first. The second stage was changed to a StrongARM-style latch whose NMOS inputs are driven by the first-stage outputs. It trips near the NMOS threshold while the input pair is still saturated, and MIM capacitors on the first-stage outputs set the integration time.

## Output latch loaded the latch nodes unequally

The NAND latch hung directly on the second-stage nodes, and its held state loaded them unequally, so a +0.14 mV input was read as negative. The latch nodes now drive a pair of inverters and a NOR latch, and +0.14 mV and -0.14 mV are both read correctly at the typical corner.

## Noise above the limit at ff_hot

An input pair of W=8 L=0.5 with its body tied to the tail, and 4 x 4 um load capacitors, gave 456 uV at ff_hot and 0.55 V common mode, against 450 uV. There the pair ran at gm/Id near 7, with the tail only about 0.2 V above the first-stage outputs at the end of integration. The body was moved to VDDA, so the body effect raises the tail at low common mode and high temperature while costing little at 0.9 V and ss_cold. The pair was widened to W=20 L=0.4 and the load capacitors to 5 x 5 um, which brought ff_hot to 263 uV.

## Transient stalled at a clock edge

The noise deck's transient with a 10 ps step stopped with "timestep too small" at the second clock edge. A 20 ps step runs through at every corner.

## Measure results read as figures

Every `meas` in the control section prints `name = value`, which the sign-off tool takes as a figure. Each measure is redirected to /dev/null, and only the figures themselves are echoed.
