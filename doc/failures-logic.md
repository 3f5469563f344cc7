# Logic design failures

## Weight table rejected by Icarus

The weights were first held in a packed-array localparam (`logic [1:12][9:0]`). Icarus Verilog 13 stops with "packed array parameters are not supported yet". The weighted sum is now written out as twelve selected constants, which Yosys and Icarus both accept.

## d_cosim hangs on a 35-bit output port

With `output wire [34:0] out_vec` the ngspice transient never progressed past the first output change, and a pass-through module showed the limit exactly: 32 output bits ran and 33 hung. The Icarus shim of d_cosim keeps each Verilog port in one 32-bit value word, so bits above 31 are lost and its output loop never terminates. The wrapper now splits the vector into `out_upper[34:32]` and `out_lower[31:0]`. The shim concatenates ports in declaration order, most significant bit first, so the ngspice bracket order is that of the 35-bit vector.

## Testbench faults found during bring-up

The decision patterns were first declared `[12:1]` and indexed by decision number, which reversed every pattern (720 read as 83). They are now declared `[1:12]` with decision 1 leftmost. A zero-argument function that tested the outputs for X reported unknown values while the same outputs printed as known, so the test now applies `$isunknown` to a wire. The CLKC pulse counter was not cleared by a mid-conversion reset and counted 19 pulses in the following conversion. It is now cleared on every cycle 0.
