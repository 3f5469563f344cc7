# caret-bridge

caret-bridge is a 10-bit, 2 MS/s differential SAR ADC on SKY130 (sky130A) for the telemetry path of a power-management chip whose switching drivers share its supply. The input is sampled on the top plates of a bridge capacitor DAC through bootstrapped NMOS switches, and the bottom plates are switched set-and-down from VREF to ground. The DAC uses the equivalent split capacitor: one unit taken from the MSB array reappears in the 4-bit LSB array as its 16-unit equivalent (L16), the LSB dummy shrinks from 30 to 14 units, and the bridge stays an integer 3 units. Every MSB-array decision, the last one included, therefore keeps redundancy, so a supply or reference kick during its settling does not become a wrong code.

A conversion takes 16 cycles of a 32 MHz clock: 4 of tracking and 12 decisions. The digital error correction sums the twelve decisions with the weights 385, 257, 128, 96, 64, 32, 32, 16, 8, 4, 2 and 1, less one, into a 10-bit code held to 0 and 1023. The first two weights are fitted to the converter's own steps at tt (`make weights`). An on-chip buffer derives VREF from a 0.8 V reference input.

```
 VINP --[bootstrap]--+ TOPP, XP                    VREF_IN --[ref_ota]--+--[replica follower]--+ FB
                     |                                                  |
                     +--[dac_array: MSB | bridge | LSB]                 +--[RC]--[main follower]--+ VREF
                     |        bottom plates <--[dac_switches]<-- DNP, DNN <---+                   |
 VINN --[bootstrap]--+ TOPN, XN          (VREF or ground)                     |    (to dac_switches)
                     |                                                        |
                     +--[comparator]--OUTP/OUTN-->[sar_logic in d_cosim]------+--> CODE[9:0], VALID
                           ^   ^                          ^
                      CLKC |   +-- IBIAS [bias_gen]       +-- CLK, RST_N, PD
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.9 V common mode |
| VREF_IN | analog in | 0.8 V reference, buffer input |
| CLK | in | 32 MHz clock, VDDD levels |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, VDDD levels |
| CODE[9:0] | out | corrected code, straight binary, 511 or 512 at zero input |
| VALID | out | high for one clock when CODE is new, every 16 clocks; the first strobe follows the 18th rising edge after reset release |
| VDDA, VDDD | supply | analog and logic supplies, 1.71 to 1.89 V |
| VSS | ground | common ground |

The nominal differential full scale is +-718.7 mV (dac_weights at tt on the extracted array, with the comparator, sampler and switch loads), against +-VREF, because the top-plate parasitics, the array's met4 grid among them, add to the array's 32.8 units. Benches place their inputs at fractions of this full scale, kept once in `benches/full_scale.inc`.

The datasheet is `doc/datasheet.md`.

## DAC array layout

The differential array is drawn by `layout/dac_array.tcl` in Magic from the kit's cap_mim_m3_1 generator, 4 x 4 um units, and built into `build/layout/dac_array.gds` by `make layout` (never committed). Each half has four MSB columns outside and five LSB and dummy columns inside, nine units high, and the N half mirrors the P half. The MSB groups are point-symmetric about one centre, the bridge sits at the top of the inner MSB column next to the LSB array, and a ring of shorted dummy units surrounds the array. Bottom plates leave on met1 tracks beside the columns and never under TOP or X. Every MSB unit sits in its own cell of a grounded met4 grid, whose bands also cover the bottom-plate tracks, TOP is joined by met5 spines above the grid, and the TOP trunk runs beyond the dummy ring. Every MSB unit therefore sees the same coupling from its bottom plate to TOP, and each MSB group steps by its share of M12.

![DAC array](doc/dac_array.png)

The picture is rendered from the built GDS by `make layout-png`. `signoff run signoff/dac.toml` checks the array alone: DRC clean in Magic and in the kit's KLayout deck, LVS matched, capacitance extracted, 14,176 um2 and 994 fF of wiring. Its bench array_weights drives the extracted array's bottom plates from bench sources. The least MSB-array redundancy is 30.93 LSB (ff_hot) to 31.13 LSB, and the largest distance of an MSB group's step from its share of the M12 step is 0.012 to 0.015 LSB against the project's 0.05 LSB (run of commit 1d13a78, SIGNOFF PASS).

## Estimated wire loads

Every block that is still a schematic carries a capacitance to VSS on each of its nets, with the route length beside it at 0.1 fF/um for local met1 and met2 routes with neighbours. The drawn array carries its extraction instead. The nets that carry estimates are listed below, and the estimates go when a block is drawn.

| Block | Nets with estimated loads |
|---|---|
| bootstrap | the boosted gate G (15 um) and its coupling to the TOP route, GD, P, Q, Z, SAMPLE from its driver (40 um), SI, SAMPLEB, VIN, TOP from the array's TOP exit (56 um), X from the X exit (3 um) |
| comparator | INP and INN from the array's TOP exits (90 um each), tail, fp and fn, ap and an, xp and xn, yp and yn, sp and sn, OUTP and OUTN to the logic, CLKC from the logic's clock buffer, clkb, pbias, PD from the logic (80 um) and its inverted pdb |
| dac_switches | each group's control DN from the logic (100 um), each bottom plate to the array's exit (20 um), the VREF trunk along both halves (240 um) |
| ref_ota | IBIAS from bias_gen, the reference pin route, NBIAS, TAIL, X1, XD, NZ, PD from the logic (100 um) and its inverted pdb |
| ref_follower | GATE, FB, G2 along the eleven follower copies, VREF to the decoupling and the switch trunk, PD and ASSIST from the logic (100 um each), and the inverted assistb |
| bias_gen | pg, NB, NR, NS, the start-up stack, pulldown, det and boost inside the cell, IBIAS over the output diode and its branch to the comparator's filter (80 um), PD from the logic (80 um) and its inverted pdb |

## Results

The figures below come from `signoff run signoff/adc.toml` on commit 131e78b (2026-12-25), which ended in SIGNOFF PASS. The dc, ripple, wake, dac_weights, model, agreement and moving_agreement benches simulate the extracted DAC array with every other block from its schematic, and signoff marks them "on the schematic" all the same. Every other row simulates schematics only, with the estimated wire loads above. Rows whose names the specification's limits file holds are the specification's; the others are the project's own and bind at every corner, except dc_analysis_time, which is printed only.

| Row | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, function (dc.bad_conversions) | extracted array | 0 | 0 | 0 | 0 |
| linearity_tt, linearity (dc.inl_lsb) | extracted array | 3 at tt, 4 | 0.54 LSB | 0.75 LSB | 1.17 LSB |
| gain_error (dc.gain_error_pct) | extracted array | reported | -10.0 % | -9.0 % | -11.4 % |
| power (dc.power_mw) | extracted array | 1.2 mW at tt | 0.84 mW | | |
| supply_ripple (ripple.code_shift_lsb) | extracted array | 3 LSB | 1 LSB | 2 LSB | 1 LSB |
| comparator_offset (sigma of 30 samples) | schematic | 8 mV (stretch 5) | 4.88 mV | | |
| buffer_phase_margin | schematic | 55 deg | 89.6 deg | 90.6 deg | 87.5 deg |
| startup (settle_us) | schematic | 5 us | 1.97 us | 2.39 us | 1.56 us |
| msb_redundancy (msb_margin_lsb) | extracted array | 0 LSB min | 30.98 LSB | 31.10 LSB | 30.86 LSB |
| lsb_binary (lsb_excess_lsb) | extracted array | 0.5 LSB | 0.012 LSB | 0.013 LSB | 0.009 LSB |
| sndr, sndr_every_corner (model.sndr_db, -1 dBFS at 999.3 kHz) | model | 55 dB (58 stretch at tt), project 59 dB | 60.18 dB | 59.95 dB | 59.30 dB |
| model_agreement (agreement.code_diff_lsb) | model and extracted array | 2 LSB | 1 LSB | 1 LSB | 1 LSB |
| moving_agreement (ten conversions of the model bench's sine) | model and extracted array | 2 LSB | 1 LSB | 1 LSB | 1 LSB |
| weight_residual (dac_weights.weight_residual_lsb) | extracted array | 0.2 LSB | 0.042 LSB | 0.190 LSB | 0.032 LSB |
| wake_up (wake.code_error_lsb) | extracted array | 1 LSB | 0 LSB | 0 LSB | 0 LSB |
| wake_up_time (wake.wake_us) | extracted array | 3 us | 1.608 us | 1.608 us | 1.608 us |
| wake_margin (wake.margin_us) | extracted array | 0.2 us min | 0.781 us | 0.500 us | 0.969 us |
| power_down_current, power_down_current_all (wake.pd_current_ua) | extracted array | 1 uA at tt, 5 uA | 0.0042 uA | 0.0012 uA | 2.25 uA |
| wake_vref_error (wake.vref_error_mv) | extracted array | 0.5 mV | 0.111 mV | 0.063 mV | 0.227 mV |
| wake.settle_us (printed) | extracted array | | 0.436 us | 0.717 us | 0.248 us |
| logic_bench, logic_reset (logic.failures, logic.unknown_outputs) | model with ideal parameters | 0 | 0, 0 | | |
| flow_routing (flow.route_violations) | routed logic | 0 | 0 | | |
| setup and hold slack, slow and fast Liberty, 5 % derate | routed logic | 0 ns min | setup 4.497 / 6.599 ns, hold 0.443 / 0.209 ns | | |
| flow.pd_logic_current_ua (printed, tt Liberty estimate) | routed logic | | 13.8 uA | | |
| vref_recovery (dc.vref_error_mv, integration windows) | extracted array | 0.5 mV | 0.11 mV | 0.08 mV | 0.18 mV |
| final_common_mode (dc.final_cm_v) | extracted array | 0.50 V min | 0.528 V | 0.526 V | 0.530 V |
| mismatch_function, mismatch_linearity (5 samples at tt) | extracted array | 0, 4 LSB | 0, 0.92 LSB worst | | |
| vref_kick (block bench) | schematic | 0.5 mV | 0.027 mV | 0.017 mV | 0.035 mV |
| bridge_ratio (lsb_ratio_error_pct) | extracted array | 1 % | -0.11 % | -0.26 % | 0.07 % |
| gate_drive (sampler) | schematic | 1.4 V | 1.56 V | 1.50 V | 1.58 V |
| tracking_error (sampler) | schematic | 0.25 LSB | 0.0002 LSB | 0.0001 LSB | 0.060 LSB |
| device_stress (sampler, at VDDA 1.71 and 1.89 V) | schematic | 1.95 V | 1.827, 1.939 V | 1.841, 1.932 V | 1.908, 1.931 V |
| sampler.aperture_0_ns (printed, clock pin to the held value) | schematic | | 1.360 ns | 1.418 ns | 1.215 ns |
| comparator_noise (.noise estimate, worse common mode) | schematic | 450 uV | 145 uV | 94 uV | 231 uV |
| comparator_decision (0.1 LSB, 0.50 V) | schematic | 5 ns | 2.44 ns | 4.30 ns | 1.47 ns |
| reference_ripple (buffer_ripple) | schematic | 3 mV | 2.22 mV | 2.34 mV | 2.24 mV |
| buffer_power (buffer_ripple) | schematic | 0.75 mW at tt | 0.74 mW | | |
| dc_analysis_time (printed) | extracted array | 600 s | 264.1 s | | |

The six DC inputs at -90, -54, -18, +18, +54 and +90 % of full scale gave the codes 52, 235, 419, 604, 788 and 971 at tt, 57, 238, 420, 602, 785 and 966 at ss_cold, and 45, 230, 418, 605, 793 and 978 at ff_hot. The agreement bench's three inputs gave 143, 568 and 935 on transistors against the model's 144, 568 and 935 at tt, 147, 567 and 931 against 148, 567 and 931 at ss_cold, and 138, 569 and 942 against 139, 568 and 941 at ff_hot. The comparator noise is an estimate from .noise on the first stage held in evaluation, because ngspice has no periodic noise analysis and its devices are silent in transient. The VREF error is taken over every integration window of the comparator, from the CLKC edge to the decision, against VREF's static value before reset release. The code bits do not glitch between strobes: the whole-converter decks write the simulator's own time points, and an earlier linearized record only appeared to drop CODE[0] through rounding of the interpolated code.

Every bench input steps 12 ns after the clock edge that ends tracking, when the switch has opened at every corner. Before, it stepped 1.5 ns after the clock pin's edge, while the switch was still on at ss_cold, and the agreement row read 5 LSB there (design failures, "Agreement missed at ss_cold"). The weights 385 and 257 and the shorter wake-up moved several figures against the run of commit 2775456: SNDR from 58.53, 60.05 and 57.47 dB, the agreement from 2, 5 and 1 LSB, the wake-up time from 2.608 us, and the dc deck's INL at ss_cold from 1.70 to 0.75 LSB. The dc deck's analysis time rose from 128.3 to 264.1 s: the deck now powers up with PD high and simulates the wake-up, 1.17 us, before its first conversion, and this run shared the machine with `make crossings`.

## Power-down

PD (VDDD levels, active high) turns off every bias of the converter at once, with or without CLK, and pulls every node that it turns off to a rail. The logic holds its reset state, keeps CODE and gates the clock of every flip-flop but its release synchroniser. After the release the converter converts at once, ASSIST shorts the reference buffer's kickback filter and the comparator's bias filter for 32 clocks, the bias generator's slew assist pulls IBIAS back to its operating point, and VALID returns after a wake-up timer of 51 clocks from the first rising CLK edge after the release, 1.608 us in the wake bench. Only PD loads the timer, so a reset during the wake-up can neither shorten it nor cancel ASSIST, and no conversion sampled before the timer ends is strobed. The timer is defined only once PD has been high, so the converter powers up with PD high, and every whole-converter deck starts in power-down. The wake bench (benches/wake.sp) converts +90 % of full scale before 2.5 us of power-down and after the release, and its figures are in the table above. It simulates about 6.9 us at steps of up to 0.2 ns, with breakpoint guards at the PD edges, in 416.3 s of analysis time at tt in the run above. The datasheet gives the states of each block, the sequence and the logic's estimated current, and `doc/wake.png` shows VREF, PD, VALID and the VDDA current through a power-down at tt.

The bootstrap's largest device voltage is 1.939 V at tt and 1.89 V, against 1.95 V, the top of the range over which the kit's 1.8 V device models are characterised (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET and its PMOS and low-VT companions). The sampler bench runs with reltol 1e-4, because the default integration misplaced the boosted nodes at the sample edges by up to 0.2 V.

The model (rtl/adc_model.sv) takes its parameters from block runs of the same corner inside its bench. dac_weights converts on the extracted array with forced decisions from the reference buffer, and gives each group's step as it occurs in a conversion near mid-scale, the VREF error that each step leaves at the decision that follows it, and the input gain and offset from two conversions at +-90 % of full scale. The comparator noise comes from .noise and its decision time from comparator_noise, the tracking and the aperture delay from the sampler bench, and no comparator offset is modelled. The model samples its pins at the aperture delay of its corner, between the testbench's updates of a continuous input. The input gain is 0.9955, 0.9977 and 0.9915 at tt, ss_cold and ff_hot, 0.3 % below the sampler's hold gain of 0.9989 at tt: that part is the charge which the top plate's voltage-dependent parasitics hold between the sampled voltage and the decisions. The first two steps come out about 0.8 LSB over binary at tt and 1.3 LSB at ff_hot, because the comparator's input capacitance changes with the top plates' common mode, so the logic's first two weights are 385 and 257, fitted to the dac_weights steps at tt by `make weights`. With its noise set to zero (comparator noise and kT/C, on the block runs of the run above, by hand) the model gives 60.85, 60.25 and 60.83 dB. In the drawn array alone every MSB step lies within 0.015 LSB of its share of M12. Over 100 capacitor-mismatch draws at tt its SNDR is 59.70 dB at the worst draw and 59.93 dB at the 10th percentile (`doc/model_mismatch.md`). Its code-density DNL is -0.14 to +0.14 LSB with an INL within 0.18 LSB and no missing code (`doc/model_density.md`). Both records were made by scripts/model_sweeps.tcl on the block runs at tt of the signoff run of commit 131e78b.

In the five mismatch samples of the dc deck at tt, where every MIM unit of the extracted array and every transistor draws its own mismatch, no conversion was bad and the INL stayed within 0.92 LSB.

Five planted faults are caught: the OTA's zero resistor left out (buffer_phase_margin), the OTA's X1 pull-up left out, which lets X1 float in power-down (power_down_current_all, 123 to 139 uA against 5 uA at the three corners in the faults check of the run above), one M12 stub joined to the M8 track in the layout (LVS of dac.toml), a weight of 95 for 96 in the logic's correction sum (logic_bench, 448 failed checks), and the controls of the M4 and M3 groups crossed in the dac switches, which dac_weights then reads as swapped steps and which takes the model's SNDR below 55 dB (sndr, 30.25 to 30.37 dB at the three corners).

The whole-converter decks step up to 0.4 ns (dc, agreement) and 0.2 ns (ripple) and write the simulator's own points. Side by side at tt on commit ecad07d, with both decks running at once, the dc deck at 0.1 ns took 624.5 s of analysis time and at 0.4 ns 359 s, 42 % less, with the same six codes, the same INL of 0.371 LSB and a VREF error of 0.151 and 0.154 mV. The ripple deck at 0.4 ns stopped at ss_cold on a time reversal inside d_cosim's Icarus shim, so it runs at 0.2 ns, and its analysis time was not measured side by side. `make crossings` ran each block's shortest bench, the dc deck and the wake deck at the crossings of the specification's ranges on commit 131e78b (`doc/crossings.md`). Every row binding there was met. The rows held at tt alone missed as before at some points: buffer_power at ff_hot_low_supply and ss_cold_passives_low (0.79 and 0.85 mW), and power_down_current at the three hot points (1.66 to 2.25 uA). The same target ran the wake deck at 28.8 and 35.2 MHz at tt and ss_cold, and with RST_N low for 40 ns 0.2 us after the release at ss_cold: each ran through without a time reversal, gave the quiet code, and kept a margin of at least 0.426 us.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the leaf blocks bootstrap, dac_array, dac_switches, comparator, ref_ota, ref_follower, bias_gen, and the parents refbuf, adc_core and adc_top |
| layout/ | the Magic Tcl script of the DAC array |
| rtl/ | sar_logic in SystemVerilog, its d_cosim wrapper sar_cosim, and the real-number model adc_model |
| flow/ | the OpenROAD flow configuration, constraints, run script and the timing and power-down power scripts of sar_logic |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | Tcl measurements of the benches, the crossings table writer and the layout picture |
| signoff/ | the locked limits, the converter's configuration (adc.toml), the array's (dac.toml) and the pending list |
| crossings/ | the configuration of the crossing points, used only by `make crossings` |
| tests/ | Tcl tests of the measurements and of the model's parameter measurements, the logic's self-checking testbench, their cases, and the planted faults |
| doc/ | design review, design failures, crossings and the layout picture |

## Running

The sign-off tool `signoff` must be installed. The project judges nothing itself, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. The machine image must also provide ngspice with its Icarus shim for d_cosim, Icarus Verilog, Magic, Netgen, KLayout, and sky130A under `$PDK_ROOT`. The commands below install the Debian packages they use (tcl, tcllib, procps, gnuplot-nox, time, make) and build the logic and the array from source. The logic flow also needs OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make codes` | runs the whole converter on transistors at tt and prints the six codes and the dc figures |
| `make layout` | builds the DAC array's GDS from its Magic script |
| `make weights` | runs dac_weights at tt and prints the integer weights fitted to its steps, with their residual |
| `make layout-png` | renders `doc/dac_array.png` from the built GDS |
| `make crossings` | runs the shortest benches and dc at the crossing points and writes `doc/crossings.md`, outside CI |
| `make logic` | runs the logic bench around the model outside signoff |
| `make model-mismatch`, `make model-density` | run the model's 100 mismatch draws and its code-density test at tt and write their records in doc/ |
| `make plots` | draws the datasheet's plots from the last whole signoff run |
| `make check` | the test command: the measurement tests, the logic testbench, `signoff run` on each configuration in signoff/, then the pending list |

A whole `bash .ci/run` (a clean build and `make check`) took 42 min 58 s of wall time and 203 CPU minutes on 8 cores in a fresh clone of commit 131e78b with an empty HOME, on 2026-12-25, while other simulations shared the machine for about half of it. It gave every figure of the table above again, the dc deck's analysis time at tt aside (265.2 s there), and ended in SIGNOFF PASS for adc.toml, whose spec group took 1623 s and whose four planted faults took 923 s, and for dac.toml. The pending list that CI prints is empty. While designing, one bench runs at one corner with `signoff sim signoff/adc.toml BENCH --corner tt`.
