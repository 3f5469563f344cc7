# caret-bridge

caret-bridge is a 10-bit, 2 MS/s differential SAR ADC on SKY130 (sky130A) for the telemetry path of a power-management chip whose switching drivers share its supply. The input is sampled on the top plates of a bridge capacitor DAC through bootstrapped NMOS switches, and the bottom plates are switched set-and-down from VREF to ground. The DAC uses the equivalent split capacitor: one unit taken from the MSB array reappears in the 4-bit LSB array as its 16-unit equivalent (L16), the LSB dummy shrinks from 30 to 14 units, and the bridge stays an integer 3 units. Every MSB-array decision, the last one included, therefore keeps redundancy, so a supply or reference kick during its settling does not become a wrong code.

A conversion takes 16 cycles of a 32 MHz clock: 4 of tracking and 12 decisions. The digital error correction sums the twelve decisions with the weights 384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2 and 1 into the 10-bit code. The weights are fitted to the array's charge steps at tt (`make weights`), which come out binary. An on-chip buffer derives VREF from a 0.8 V reference input.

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
| VINP, VINN | analog in | differential input, 0.9 V common mode; the stated figures hold for a source of 1 kOhm with 5 pF to ground at each pin |
| VREF_IN | analog in | 0.8 V reference, buffer input |
| CLK | in | 32 MHz clock, VDDD levels |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, VDDD levels |
| CODE[9:0] | out | corrected code, straight binary, 511 or 512 at zero input |
| VALID | out | high for one clock when CODE is new, every 16 clocks; the first strobe follows the 18th rising edge after reset release |
| VDDA, VDDD | supply | analog and logic supplies, 1.71 to 1.89 V |
| VSS | ground | common ground |

The nominal differential full scale is +-716.1 mV (dac_weights at tt on the extracted array, with the comparator, sampler and switch loads), against +-VREF, because the top-plate parasitics, the array's met4 grid among them, add to the array's 32.8 units. Benches place their inputs at fractions of this full scale, kept once in `benches/full_scale.inc`.

The datasheet is `doc/datasheet.md`.

## DAC array layout

The differential array is drawn by `layout/dac_array.tcl` in Magic from the kit's cap_mim_m3_1 generator, 4 x 4 um units, and built into `build/layout/dac_array.gds` by `make layout` (never committed). Each half has four MSB columns outside and five LSB and dummy columns inside, nine units high, and the N half mirrors the P half. The MSB groups are point-symmetric about one centre, the bridge sits at the top of the inner MSB column next to the LSB array, and a ring of shorted dummy units surrounds the array. Bottom plates leave on met1 tracks beside the columns and never under TOP or X. Every MSB unit sits in its own cell of a grounded met4 grid, whose bands also cover the bottom-plate tracks, TOP is joined by met5 spines above the grid, and the TOP trunk runs beyond the dummy ring. Every MSB unit therefore sees the same coupling from its bottom plate to TOP, and each MSB group steps by its share of M12.

![DAC array](doc/dac_array.png)

The picture is rendered from the built GDS by `make layout-png`. `signoff run signoff/dac.toml` checks the array alone: DRC clean in Magic and in the kit's KLayout deck, LVS matched, capacitance extracted, 14,176 um2 and 994 fF of wiring. Its bench array_weights drives the extracted array's bottom plates from bench sources. The least MSB-array redundancy is 30.93 LSB (ff_hot) to 31.13 LSB, and the largest distance of an MSB group's step from its share of the M12 step is 0.012 to 0.015 LSB against the project's 0.05 LSB (run of commit 1d13a78, SIGNOFF PASS).

## Comparator and bootstrap layout

The comparator and the bootstrapped switch are drawn by `layout/comparator.tcl` and `layout/bootstrap.tcl` in Magic, from the kit's transistor, resistor and capacitor generators, with wires painted by the script. `make layout` builds every GDS of layout/ into `build/layout/`.

The comparator's input pair is a common-centroid cross-quad of 5 um lvt fingers, two rows of A B B A over B A A B with a dummy at each end of each row, on one tail node. Everything from the load capacitors up (loads, reset switches, second-stage pair, latch, precharge, buffers and NOR latch) is mirrored about the cell's vertical axis, and the clock inverter sits on the axis. INP and INN rise in met3 at equal distances from the axis with matched gate buses, and the tracks above the latch run OUTP, xp, CLKC, xn, OUTN, so CLKC crosses neither input and couples alike into both latch nodes. The tail units, the bias filter and the power-down devices form a column at the cell's left edge. The tail dump (an inverter pair on SAMPLE and the switch from the tail to VSS) sits in a row at the bottom left, more than 3 um from the INP riser, and reaches the tail by one met2 strap.

The bootstrap is one cell that the converter places twice. The boost capacitor's met3 bottom plate is the driven node Q and its top plate P, which rises by a via stack straight to XMCH and XMPG in their own n-well on P. The boosted gate G is one met1 run along the gate contacts of XMX, XMS and XMVQ, with TOP and X leaving on the other side of the devices. The join switch XMX couples about 0.4 fF from TOP to X, which acts as bridge capacitance and made every LSB-array step 0.3 % large, so an 8 fF capacitor on X (XCX, 1.8 x 1.8 um) takes the bridge ratio back.

`signoff run signoff/comparator.toml` and `signoff run signoff/bootstrap.toml` check each cell alone: DRC in Magic and the kit's KLayout deck, LVS and extraction, and the rows below on the extracted cell, with the blocks around it from their schematics as bench circuitry. The comparator takes 49.4 x 44.1 um (2,178 um2) and the bootstrap 18.3 x 34.9 um (637 um2). The comparator's row finds its systematic offset without mismatch by bisection to 0.05 mV, with the inputs floating on 1.2 pF behind a switch that opens 2 ns before CLKC, at 0.9 V and 0.5 V common mode (benches/comparator_systematic.sp). The bench ties SAMPLE low, so the tail dump stays open there and is judged in the converter's benches. Its planted fault is a CLKC spur over the INP riser only. The bootstrap's rows are the gate drive and the tracking error of the sampler bench.

![Comparator](doc/comparator.png)

![Bootstrap](doc/bootstrap.png)

| Row (configuration) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comparator_systematic_offset (comparator.toml) | 0.5 mV | 0.075 mV | 0.025 mV | 0.225 mV |
| bootstrap_gate_drive (bootstrap.toml) | 1.4 V min | 1.539 V | 1.484 V | 1.557 V |
| bootstrap_tracking_error (bootstrap.toml) | 0.25 LSB | 0.00004 LSB | 0.00021 LSB | 0.056 LSB |

These figures come from the clean-clone CI run named under Running, where both configurations ended in SIGNOFF PASS. The planted CLKC spur moves the comparator's systematic offset to 1.225 to 1.875 mV at the three corners, and the faults check catches it. The comparator carries 304 fF of extracted wiring and the bootstrap 63 fF.

## Estimated wire loads

Every block that is still a schematic carries a capacitance to VSS on each of its nets, with the route length beside it at 0.1 fF/um for local met1 and met2 routes with neighbours. The drawn array, comparator and bootstrap carry their extraction instead. The wires between blocks are estimated in one cell, routes (spice/routes.sp), which adc_core instantiates and the sampler and dac_weights benches place beside their blocks: the TOP routes to the comparator (90 um) and to each switch (56 um), VIN (50 um), SAMPLE (40 um to each switch and 60 um to the comparator), and CLKC, PD, ASSIST, OUTP and OUTN between the comparator and the logic (80 um each).

| Block | Nets with estimated loads |
|---|---|
| dac_switches | each group's control DN from the logic (100 um), each bottom plate to the array's exit (20 um), the VREF trunk along both halves (240 um) |
| ref_ota | IBIAS from bias_gen, the reference pin route, NBIAS, TAIL, X1, XD, NZ, PD from the logic (100 um) and its inverted pdb |
| ref_follower | GATE, FB, G2 along the eleven follower copies, VREF to the decoupling and the switch trunk, PD and ASSIST from the logic (100 um each), and the inverted assistb |
| bias_gen | pg, NB, NR, NS, the start-up stack, pulldown, det and boost inside the cell, IBIAS over the output diode and its branch to the comparator's filter (80 um), PD from the logic (80 um) and its inverted pdb |


## Results

The figures below come from the whole `signoff run signoff/adc.toml` of the clean-clone CI run of commit 1a76478 (2026-12-25), which ended in SIGNOFF PASS. Every whole-converter bench drives VINP and VINN through 1 kOhm with 5 pF to ground at each pin, and every transistor bench simulates the drawn DAC array, comparator and bootstraps as extracted by Magic, with every other block from its schematic and the estimated wires between blocks, and signoff marks them "on the schematic" all the same, because the other blocks are not drawn. Rows whose names the specification's limits file holds are the specification's; the others are the project's own and bind at every corner, except dc_analysis_time, which is printed only.

| Row | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, function (dc.bad_conversions) | extracted | 0 | 0 | 0 | 0 |
| linearity_tt, linearity (dc.inl_lsb) | extracted | 3 at tt, 4 | 0.45 LSB | 0.39 LSB | 0.37 LSB |
| gain_error (dc.gain_error_pct) | extracted | reported | -10.4 % | -9.5 % | -11.4 % |
| power (dc.power_mw) | extracted | 1.2 mW at tt | 0.84 mW | | |
| supply_ripple (ripple.code_shift_lsb) | extracted | 3 LSB | 1 LSB | 1 LSB | 1 LSB |
| comparator_offset (sigma of 30 samples) | extracted | 8 mV (stretch 5) | 4.72 mV | | |
| buffer_phase_margin | extracted | 55 deg | 89.6 deg | 90.6 deg | 87.5 deg |
| startup (settle_us) | extracted | 5 us | 1.97 us | 2.39 us | 1.56 us |
| msb_redundancy (msb_margin_lsb) | extracted | 0 LSB min | 30.97 LSB | 31.03 LSB | 30.91 LSB |
| lsb_binary (lsb_excess_lsb) | extracted | 0.5 LSB | 0.012 LSB | 0.011 LSB | 0.013 LSB |
| sndr, sndr_every_corner (model.sndr_db, -1 dBFS at 999.3 kHz) | model | 55 dB (58 stretch at tt), project 59 dB | 60.30 dB | 60.51 dB | 59.50 dB |
| sndr_transistors (nyquist.sndr_db, -1 dBFS at 968.75 kHz) | extracted | project 55 dB | 60.27 dB | 59.37 dB | 61.35 dB |
| model_agreement (agreement.code_diff_lsb) | model and extracted | 2 LSB | 0 LSB | 0 LSB | 1 LSB |
| moving_agreement (nyquist.code_diff_lsb, 64 conversions) | model and extracted | 2 LSB | 1 LSB | 1 LSB | 1 LSB |
| weight_residual (dac_weights.weight_residual_lsb, charge steps in a conversion near mid-scale) | extracted | 0.2 LSB | 0.034 LSB | 0.038 LSB | 0.037 LSB |
| wake_up (wake.code_error_lsb) | extracted | 1 LSB | 0 LSB | 0 LSB | 0 LSB |
| wake_up_time (wake.wake_us) | extracted | 3 us | 1.608 us | 1.608 us | 1.608 us |
| wake_margin (wake.margin_us) | extracted | 0.2 us min | 0.406 us | 0.406 us | 0.375 us |
| power_down_current, power_down_current_all (wake.pd_current_ua) | extracted | 1 uA at tt, 5 uA | 0.0044 uA | 0.0013 uA | 2.26 uA |
| wake_vref_error (wake.vref_error_mv) | extracted | 0.5 mV | 0.192 mV | 0.163 mV | 0.294 mV |
| wake.settle_us (printed) | extracted | | 0.811 us | 0.811 us | 0.842 us |
| logic_bench, logic_reset (logic.failures, logic.unknown_outputs) | model with ideal parameters | 0 | 0, 0 | | |
| flow_routing (flow.route_violations) | routed logic | 0 | 0 | | |
| setup and hold slack, slow and fast Liberty, 5 % derate | routed logic | 0 ns min | setup 4.558 / 6.617 ns, hold 0.663 / 0.213 ns | | |
| flow.pd_logic_current_ua (printed, tt Liberty estimate) | routed logic | | 13.3 uA | | |
| vref_recovery (dc.vref_error_mv, integration windows) | extracted | 0.5 mV | 0.22 mV | 0.17 mV | 0.39 mV |
| final_common_mode (dc.final_cm_v) | extracted | 0.50 V min | 0.534 V | 0.531 V | 0.538 V |
| mismatch_function, mismatch_linearity (5 samples at tt) | extracted | 0, 4 LSB | 0, 0.45 LSB worst | | |
| vref_kick (block bench) | extracted | 0.5 mV | 0.028 mV | 0.021 mV | 0.036 mV |
| bridge_ratio (lsb_ratio_error_pct) | extracted | 1 % | 0.05 % | -0.04 % | 0.15 % |
| gate_drive (sampler) | extracted | 1.4 V | 1.54 V | 1.48 V | 1.56 V |
| tracking_error (sampler) | extracted | 0.25 LSB | 0.00009 LSB | 0.00019 LSB | 0.056 LSB |
| device_stress (sampler, at VDDA 1.71 and 1.89 V) | extracted | 1.95 V | 1.817, 1.922 V | 1.814, 1.924 V | 1.903, 1.915 V |
| sampler.aperture_0_ns (printed, clock pin to the held value) | extracted | | 1.445 ns | 1.527 ns | 1.288 ns |
| comparator_noise (.noise estimate, worse common mode) | extracted | 450 uV | 154 uV | 102 uV | 239 uV |
| comparator_decision (0.1 LSB, 0.50 V) | extracted | 5 ns | 2.66 ns | 4.52 ns | 1.95 ns |
| reference_ripple (buffer_ripple) | extracted | 3 mV | 2.22 mV | 2.34 mV | 2.23 mV |
| buffer_power (buffer_ripple) | extracted | 0.75 mW at tt | 0.74 mW | | |
| dc_analysis_time (printed) | extracted | 600 s | 591.9 s | | |

The six DC inputs at -90, -54, -18, +18, +54 and +90 % of full scale gave the codes 51, 235, 420, 604, 788 and 972 at tt, 56, 238, 421, 603, 785 and 968 at ss_cold, and 46, 232, 418, 605, 791 and 977 at ff_hot. The agreement bench's three inputs gave 143, 568 and 936 on transistors and in the model at tt, 147, 567 and 932 in both at ss_cold, and 139, 569 and 941 against the model's 139, 568 and 941 at ff_hot. The comparator noise is an estimate from .noise on the first stage held in evaluation, because ngspice has no periodic noise analysis and its devices are silent in transient. The VREF error is taken over every integration window of the comparator, from the CLKC edge to the decision, against VREF's static value before reset release. The code bits do not glitch between strobes: the whole-converter decks write the simulator's own time points, and an earlier linearized record only appeared to drop CODE[0] through rounding of the interpolated code.

The whole-converter decks step every input 12 ns after the clock edge that ends tracking, when the switch has opened at every corner. dac_weights sets its inputs half a period into their own conversion's tracking, because the drawn switch couples 0.68 fF from VIN into the held top plate and an input step during a measured conversion would read as part of its steps. The dc deck powers up with PD high and simulates the wake-up, 1.17 us, before its first conversion. The analysis times of this run were taken with the machine fully loaded, as signoff runs eight jobs and the nyquist bench seven decks inside one of them.

The nyquist bench converts 64 samples of a -1 dBFS sine at 968.75 kHz (31 cycles) on transistors, as four decks of 16 conversions after the wake-up that run side by side, each with the sine advanced to its own first sample, through 1 kOhm and 5 pF at each pin as in the dc deck, and fits the record with the project's sine fit. The transistors are silent in transient, so the bench also runs the model on the pin voltages of the same decks, with its noise (the comparator's .noise estimate and kT/C) and without.

| Corner | Transistors | Model | Model without noise | Unit |
|---|---|---|---|---|
| tt | 60.27 | 59.13 | 60.02 | dB |
| ss_cold | 59.37 | 59.77 | 60.15 | dB |
| ff_hot | 61.35 | 59.92 | 62.03 | dB |

The silent model follows the transistors within 0.8 dB at every corner on this record. Its codes and theirs differ by one LSB in 15 to 18 of the 64 conversions, with both signs, so the model runs no wider than one LSB from the transistors, but the two records' SNDR can part by up to about 2 dB on 64 conversions (design failures, "Model and transistors one LSB apart"). The four decks and the model's block runs take about 60 CPU minutes a corner.

## Power-down

PD (VDDD levels, active high) turns off every bias of the converter at once, with or without CLK, and pulls every node that it turns off to a rail. The logic holds its reset state, keeps CODE and gates the clock of every flip-flop but its release synchroniser. After the release the converter converts at once, ASSIST shorts the reference buffer's kickback filter and the comparator's bias filter for 24 clocks, the bias generator's slew assist pulls IBIAS back to its operating point, and VALID returns after a wake-up timer of 51 clocks from the first rising CLK edge after the release, 1.608 us in the wake bench. Only PD loads the timer, so a reset during the wake-up can neither shorten it nor cancel ASSIST, and no conversion sampled before the timer ends is strobed. The timer is defined only once PD has been high, so the converter powers up with PD high, and every whole-converter deck starts in power-down. The wake bench (benches/wake.sp) converts +90 % of full scale before 2.5 us of power-down and after the release, and its figures are in the table above. It simulates about 6.9 us at steps of up to 0.2 ns, with breakpoint guards at the PD edges, in 1627.9 s of analysis time at tt in the run above on the loaded machine. The datasheet gives the states of each block, the sequence and the logic's estimated current, and `doc/wake.png` shows VREF, PD, VALID and the VDDA current through a power-down at tt.

The bootstrap's largest device voltage is 1.924 V at ss_cold and 1.89 V, against 1.95 V, the top of the range over which the kit's 1.8 V device models are characterised (SkyWater SKY130 PDK documentation, device details, 1.8V NMOS FET and its PMOS and low-VT companions). The sampler bench runs with reltol 1e-4, because the default integration misplaced the boosted nodes at the sample edges by up to 0.2 V.

The model (rtl/adc_model.sv) takes its parameters from block runs of the same corner inside its bench. dac_weights converts on the extracted array with forced decisions from the reference buffer, with the comparator's tail dumped, and gives each group's charge step as it occurs in a conversion near mid-scale, the VREF error that each step leaves at the decision that follows it, and the input transfer (gain, cubic term and offset) from four conversions at +-45 and +-90 % of full scale. The comparator noise comes from .noise and its decision time from comparator_noise, the tracking and the aperture delay from the sampler bench, and no comparator offset is modelled. The model samples its pins at the aperture delay of its corner, between the testbench's updates of a continuous input. The input gain is 0.9985, 0.9985 and 0.9986 at tt, ss_cold and ff_hot, and the cubic term moves a full-scale input by 0.11, 0.26 and 0.06 LSB at +-90 % of full scale.

The decisions follow the plates' charge. Between decisions the comparator's tail is on, the input pair's share of it follows the residue, and each plate's capacitance moves by up to 20 fF with it, so the steps in volts change with the input level. With the tail dumped the pair is off, and the charge steps that dac_weights reads lie within 0.04 LSB of the binary weights, which the logic therefore uses. The dump also keeps the pair off when the switches open, so the held charge does not depend on how the pair shares the tail: a quasi-static sweep of the extracted comparator of commit 9e13d6f at ff_hot, a deck run by hand that integrates the charge each input draws, leaves 0.004 LSB about a line in that state, against 0.98 LSB with the tail on (design failures, "Input pair steering the tail while sampling"). In the drawn array alone every MSB step lies within 0.015 LSB of its share of M12. Over 100 capacitor-mismatch draws at tt the model's SNDR is 59.87 dB at the worst draw and 59.99 dB at the 10th percentile (`doc/model_mismatch.md`). Its code-density DNL is -0.13 to +0.11 LSB with an INL within 0.14 LSB and no missing code (`doc/model_density.md`). Both records were made by scripts/model_sweeps.tcl on block runs at tt of commit 1a76478.

In the five mismatch samples of the dc deck at tt, where every MIM unit of the extracted array and every transistor draws its own mismatch, no conversion was bad and the INL stayed within 0.45 LSB.

Six planted faults are caught: the OTA's zero resistor left out (buffer_phase_margin), the OTA's X1 pull-up left out, which lets X1 float in power-down (power_down_current_all, 123 to 139 uA against 5 uA at the three corners in the faults check of the run above), one M12 stub joined to the M8 track in the layout (LVS of dac.toml), a weight of 95 for 96 in the logic's correction sum (logic_bench, 466 failed checks), and the controls of the M4 and M3 groups crossed in the dac switches, which dac_weights then reads as swapped steps and which takes the model's SNDR below 55 dB (sndr, 30.33 to 30.34 dB at the three corners), and the CLKC spur over the comparator's INP riser (comparator_systematic_offset of comparator.toml, 1.225 to 1.875 mV).

The whole-converter decks step up to 0.4 ns (dc, agreement) and 0.2 ns (ripple) and write the simulator's own points. Side by side at tt on commit ecad07d, with both decks running at once, the dc deck at 0.1 ns took 624.5 s of analysis time and at 0.4 ns 359 s, 42 % less, with the same six codes, the same INL of 0.371 LSB and a VREF error of 0.151 and 0.154 mV. The ripple deck at 0.4 ns stopped at ss_cold on a time reversal inside d_cosim's Icarus shim, so it runs at 0.2 ns, and its analysis time was not measured side by side. `make crossings` ran each block's shortest bench, the dc deck and the wake deck at the crossings of the specification's ranges on commit c92b6f7, before the comparator's tail dump (`doc/crossings.md`). With the dump, only the dc deck was run again at the three crossings (`signoff sim` of crossings/adc.toml on commit 1a76478): no bad conversion, an INL of 0.37, 0 and 0.60 LSB and a VREF error of 0.36, 0.23 and 0.39 mV at ff_hot_low_supply, ss_cold_passives_low and ff_hot_passives_high. Every row binding there was met where its run finished. The wake deck at ff_hot_passives_high (ff, 125 C, 1.71 V, passives high) stopped on a time reversal in d_cosim's Icarus shim 77 ns after the release, so its six wake rows have no figure there (design failures, "Wake deck stopped at a crossing with drawn cells"). The rows held at tt alone missed as before at some points: buffer_power at ff_hot_low_supply and ss_cold_passives_low (0.79 and 0.85 mW), and power_down_current at ff_hot_low_supply and ff_hot_split_supply (1.66 and 2.25 uA). The least wake margin at the crossings that ran is 0.375 us (ff_hot_low_supply). The same target ran the wake deck at 28.8 and 35.2 MHz at tt and ss_cold, and with RST_N low for 40 ns 0.2 us after the release at ss_cold: each ran through without a time reversal, gave the quiet code, and kept a margin of at least 0.398 us.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the leaf blocks bootstrap, dac_array, dac_switches, comparator, ref_ota, ref_follower, bias_gen, the estimated wires between blocks (routes), and the parents refbuf, adc_core and adc_top |
| layout/ | the Magic Tcl scripts of the DAC array, the comparator and the bootstrap |
| rtl/ | sar_logic in SystemVerilog, its d_cosim wrapper sar_cosim, and the real-number model adc_model |
| flow/ | the OpenROAD flow configuration, constraints, run script and the timing and power-down power scripts of sar_logic |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | Tcl measurements of the benches, the crossings table writer and the layout picture |
| signoff/ | the locked limits, the converter's configuration (adc.toml), the configurations of the drawn cells alone (dac.toml, comparator.toml, bootstrap.toml) and the pending list |
| crossings/ | the configuration of the crossing points, used only by `make crossings` |
| tests/ | Tcl tests of the measurements and of the model's parameter measurements, the logic's self-checking testbench, their cases, and the planted faults |
| doc/ | design review, design failures, crossings and the layout pictures |

## Running

The sign-off tool `signoff` must be installed. The project judges nothing itself, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. The machine image must also provide ngspice with its Icarus shim for d_cosim, Icarus Verilog, Magic, Netgen, KLayout, and sky130A under `$PDK_ROOT`. The commands below install the Debian packages they use (tcl, tcllib, procps, gnuplot-nox, time, make) and build the logic and the array from source. The logic flow also needs OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`.

| Command | What it does |
|---|---|
| `make codes` | runs the whole converter on transistors at tt and prints the six codes and the dc figures |
| `make layout` | builds the GDS of every cell in layout/ from its Magic script |
| `make weights` | runs dac_weights at tt and prints the integer weights fitted to its steps, with their residual |
| `make layout-png` | renders `doc/dac_array.png`, `doc/comparator.png` and `doc/bootstrap.png` from the built GDS |
| `make crossings` | runs the shortest benches and dc at the crossing points and writes `doc/crossings.md`, outside CI |
| `make logic` | runs the logic bench around the model outside signoff |
| `make model-mismatch`, `make model-density` | run the model's 100 mismatch draws and its code-density test at tt and write their records in doc/ |
| `make plots` | draws the datasheet's plots from the last whole signoff run |
| `make check` | the test command: the measurement tests, the logic testbench, `signoff run` on each configuration in signoff/, then the pending list |

A whole `bash .ci/run` (a clean build and `make check`) took 97 min 36 s of wall time and 581 CPU minutes on 8 cores in a fresh clone of commit 1a76478 with an empty HOME, on 2026-12-25, while `make model-mismatch`, `make model-density` and a `signoff sim` of the dc deck at three crossings shared the machine. It ended in SIGNOFF PASS for adc.toml (spec group 4688 s, four planted faults 1065 s), bootstrap.toml, comparator.toml and dac.toml, and the pending list that CI prints is empty. The figures of the tables above come from that run. The nyquist bench alone takes about 60 CPU minutes a corner, and the converter's configuration triples every time-out (patience 3), because that bench runs seven decks inside one of signoff's jobs. While designing, one bench runs at one corner with `signoff sim signoff/adc.toml BENCH --corner tt`.
