# Reference buffer design failures

## Well diodes broke the operating point

With the p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) given its area in um2, VREF settled 55 mV low and KCL at VREF and FB failed by up to 200 uA. The kit's series resistance of 900e-12 is divided by the area, which gives about 1e11 S inside the diode, and at that size the matrix loses every conductance below about 2e-5 S on the node. A DC sweep of the diode alone showed currents quantized in steps of 4 uA. The fix gives the p-well junctions a negligible area and carries the bottom capacitance as extra perimeter, equal at 1 V reverse. The substrate diode keeps its real area because its anode is at ground.

## Bias current low

The first resistor (38 kOhm) set 3.4 uA a unit at tt instead of 5 uA. The beta multiplier runs its PMOS in strong inversion, so the current goes as 1/R^2, and the resistor was cut to 32 kOhm (4.8 uA at tt, 3.1 uA at ss_cold, 7.4 uA at ff_hot).

## Loop gain shelf near 0 dB

With a 10 kOhm zero resistor the zero sat below the unity-gain frequency and the loop gain stayed flat near -0.7 dB from 30 to 100 MHz at ff_hot, although the phase margin read 108 degrees. The resistor was cut to 7 kOhm, which leaves a phase margin near 90 degrees and a gain margin of at least 16 dB at every corner.
