# caret-bridge datasheet

caret-bridge is a 10-bit, 2 MS/s differential successive-approximation ADC for SKY130 (sky130A). It converts rail voltages and sensed currents in the telemetry path of a power-management chip whose switching drivers share its supply. The input is sampled on the top plates of a bridge capacitor DAC through bootstrapped NMOS switches, and the bottom plates are switched set-and-down from VREF to ground. The DAC uses the equivalent split capacitor, so every MSB-array decision, the last one included, keeps redundancy, and a supply or reference kick during its settling does not become a wrong code. An on-chip buffer derives VREF from a 0.8 V reference input.

## Block diagram

```
 VINP --[bootstrap]--+ TOPP, XP                    VREF_IN --[ref_ota]--+--[replica follower]--+ FB
                     |                                                  |
                     +--[dac_array: MSB | bridge | LSB]                 +--[RC]--[main follower]--+ VREF
                     |        bottom plates <--[dac_switches]<-- DNP, DNN <---+                   |
 VINN --[bootstrap]--+ TOPN, XN          (VREF or ground)                     |    (to dac_switches)
                     |                                                        |
                     +--[comparator]--OUTP/OUTN-->[sar_logic]-----------------+--> CODE[9:0], VALID
                           ^   ^                          ^
                      CLKC |   +-- IBIAS [bias_gen]       +-- CLK, RST_N, PD
```

| Block | Function |
|---|---|
| bootstrap | bootstrapped NMOS sampling switch to the top plate, with a second switch that joins the LSB-array node X to TOP while tracking; every device stays within 1.95 V at VDDA up to 1.89 V |
| dac_array | differential array of 4 x 4 um cap_mim_m3_1 units: MSB groups 12, 8, 4, 3, 2, 1, a bridge of 3, LSB groups 16, 8, 4, 2, 1 and a 13-unit dummy with a trim, drawn in Magic with every MSB unit in a grounded met4 grid |
| dac_switches | one plate switch a group (a driver and an NMOS switch pair, break-before-make, VREF or ground), sized with the group |
| comparator | PMOS-input double-tail dynamic comparator with an output latch; its tail of twelve bias units is biased through a local filtered line, which ASSIST shorts after power-down, and its current goes to ground while SAMPLE is high, so the input pair is off when the switches open |
| ref_ota, ref_follower | two-stage Miller OTA with a series-resistor zero, driving a replica nfet_01v8_lvt follower in deep n-well; the main follower (eleven copies) drives VREF through an RC filter, with 12.7 pF of decoupling |
| bias_gen | beta-multiplier current reference with start-up |
| sar_logic | sequencer, switch control, digital error correction and power-down control in SystemVerilog, with the kit's clock gates on the flip-flops and on CLKC |

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.9 V common mode; the stated figures hold for a source of 1 kOhm with 5 pF to ground at each pin |
| VREF_IN | analog in | 0.8 V reference, buffer input |
| CLK | in | 32 MHz clock, VDDD levels |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, VDDD levels |
| CODE[9:0] | out | corrected code, straight binary, 511 or 512 at zero input |
| VALID | out | high for one clock when CODE is new |
| VDDA | supply | analog supply, 1.71 to 1.89 V |
| VDDD | supply | logic and switch-driver supply, 1.71 to 1.89 V |
| VSS | ground | common ground |

## Timing

A conversion takes 16 cycles of CLK: 4 of tracking and 12 decisions. SAMPLE falls on the rising edge that starts cycle 4, and the comparator evaluates in the low half of each of cycles 4 to 15. The decisions are summed with the weights 384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2 and 1, and the sum is the code. The weights are fitted to the array's charge steps at tt (`make weights`, scripts/fit_weights.tcl), which come out binary.

| Parameter | Value |
|---|---|
| Clock | 32 MHz (31.25 ns) |
| Conversion rate | 2 MS/s, one conversion every 16 clocks |
| Sample instant | rising CLK edge that starts cycle 4; the held charge is the pins' differential an aperture delay after the clock pin crosses mid-supply |
| CODE latency | CODE is loaded on the rising edge that starts cycle 1 of the next conversion, 13 clocks after the sample instant |
| VALID | high for one clock from that edge, once every 16 clocks |
| First VALID after reset | follows the 18th rising CLK edge after RST_N is released, and carries the first conversion after release |
| Reset | RST_N low holds SAMPLE and CLKC low, every plate at VREF, CODE at 0 and VALID low |
| Power-up | PD high, as the enable register resets it; the converter then starts with a wake-up |

The first conversion after reset is complete, but the bootstrap capacitors charge while SAMPLE is low, so the benches leave it out.

The aperture delay runs from the clock pin's mid-supply crossing, through the input buffer, the logic's SAMPLE flop, its output buffer and the bootstrap, to the instant whose VINP - VINN the held charge equals. The sampler bench drives the pins directly with ramps of both slopes through the hold edge, at -90 %, 0 and +90 % of full scale. The model samples its pins at the delay of its corner at 0 % of full scale.

| Corner | -90 % | 0 % | +90 % | Spread | Unit |
|---|---|---|---|---|---|
| tt | 1.4445 | 1.4448 | 1.4440 | 0.0008 | ns |
| ss_cold | 1.5252 | 1.5272 | 1.5252 | 0.0020 | ns |
| ff_hot | 1.2871 | 1.2876 | 1.2870 | 0.0006 | ns |

The spread over the input range is at most 2.0 ps, which moves a sample of a -1 dBFS sine near Nyquist by under 0.01 LSB. The figures are on the extracted switch, comparator and array, whose drawn sample inverter and its input node carry about 6 and 5 fF, and they include the SAMPLE route to the comparator's tail dump.

## Power-down

PD high turns off every bias of the converter. It acts on the analog blocks directly, so the converter also powers down with CLK stopped, and every node that it turns off is pulled to a rail. PD reaches the VDDA domain only through NMOS gates to VSS and inverters supplied from VDDA, so a VDDD-level PD up to 0.18 V below VDDA leaves no PMOS partly on.

| Block | In power-down |
|---|---|
| sar_logic | held as in reset: SAMPLE and CLKC low, every plate on VREF, VALID low, ASSIST high; CODE keeps its last value; the clock of every flip-flop but the release synchroniser is gated off |
| bias_gen | pg, IBIAS and the slew-assist sense node at VDDA and NB at VSS, with the start-up's pull-down path opened |
| ref_ota | tail and sinks off, OUT at VSS, first-stage output X1 at VDDA |
| ref_follower | GATE and G2 at VSS, so both followers are off and VREF falls to VSS |
| comparator | local bias line pbias at VDDA, tail off; ASSIST shorts the bias filter for 24 clocks after release |
| bootstrap, dac_switches | static, as in reset |

A conversion under way when PD rises is dropped and gets no VALID. The release is synchronised to CLK by two flip-flops, and the converter starts converting on the third rising edge after it, while the analog blocks restart at the release itself. For its first 24 clocks ASSIST bypasses the resistor of the kickback filter, so the main follower's gate and VREF charge quickly, and shorts the comparator's bias filter. The bias generator's consumers mirror an output diode outside its loop, and a slew assist pulls IBIAS down from VDDA until it nears its operating point, so the bias line is back within about 0.2 us.

The wake-up is a timer of 51 clocks from the first rising CLK edge after PD falls. Only PD loads it, and it counts on the logic's clock whatever RST_N does. ASSIST follows the same timer, and a conversion whose sampling ends while the timer runs is converted but never strobed. On a plain release the first VALID follows the 51st clock, and carries the conversion sampled on the edge 38 clocks after the first one. A reset during the wake-up re-phases the conversions but neither stops nor reloads the timer, so the first VALID never comes earlier, and a reset in normal operation gives its first VALID on the 18th edge as before. Because the timer is defined only once PD has been high, the converter must power up with PD high.

| Parameter | Value |
|---|---|
| Wake-up time | 51 clocks from the first rising CLK edge after PD falls to the edge that raises VALID, 1.594 us at 32 MHz, plus the time from the release to that first edge |
| First VALID after wake-up | carries the third conversion after the release, sampled on the edge 38 clocks (1.19 us) after the first edge; the two before it are converted but not strobed |
| ASSIST | high in power-down and for 24 clocks after the first edge (0.75 us), whatever RST_N does |
| RST_N during power-down or wake-up | the logic stays held or re-phases its conversions; the wake-up counts from the release of PD, and no conversion sampled before it ends is strobed |

The figures below come from the wake bench, a whole-converter deck on transistors with the extracted array, comparator and switches, and from the flow's power report, in the run named under Sources. The wake bench converts +90 % of full scale, holds PD high for 2.5 us with CLK running, and releases it in the low half of a clock cycle, 14 ns before the first rising edge.

| Parameter | Source | tt | ss_cold | ff_hot | Unit | Specification |
|---|---|---|---|---|---|---|
| Wake-up time, PD release to the first VALID | extracted | 1.608 | 1.608 | 1.608 | us | at most 3 |
| First code after wake-up against the code before power-down | extracted | 0 | 0 | 0 | LSB | within 1 |
| VREF error over the first valid conversion's integration windows | extracted | 0.192 | 0.163 | 0.294 | mV | project budget 0.5 |
| VREF within 0.5 mV of its value before power-down, from the release | extracted | 0.811 | 0.811 | 0.842 | us | printed |
| Margin from that settling to the first valid conversion's first window | extracted | 0.406 | 0.406 | 0.375 | us | project budget 0.2 |
| VDDA current in power-down | extracted | 0.0044 | 0.0013 | 2.26 | uA | at most 1 at tt, project budget 5 at every corner |
| VDDD current of the logic in power-down, CLK at 32 MHz | routed logic, tt Liberty | 13.3 | | | uA | estimate |

The VDDA current is the average over the last 0.5 us of power-down, taken from the transient. The logic runs in d_cosim and draws no current in simulation, so its figure is an estimate from the flow's power report on the routed block with the kit's tt Liberty at 1.8 V: both clock gates shut, every input at rest, and the clock tree ahead of the gates, the gates and the release synchroniser switching at 32 MHz (23.9 uW). At the crossings of the ranges, in runs made before the comparator's tail dump, the VDDA current is up to 2.25 uA at 125 C (ff_hot_split_supply), the VREF error of the first valid conversion up to 0.335 mV and the least margin 0.375 us, both at ff, 125 C and 1.71 V (ff_hot_low_supply). At ff, 125 C and 1.71 V with resistors and capacitors high the wake deck stopped in the simulator 77 ns after the release and gave no figures. The wake deck at 28.8 and 35.2 MHz, and with RST_N low for 40 ns 0.2 us after the release, gave the quiet code with margins of at least 0.398 us (doc/crossings.md).

![Power-down and release at tt](wake.png)

## Electrical characteristics

The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 125 C, resistors and capacitors low). Minimum and maximum are the least and greatest of the three corners. VINP and VINN are driven through 1 kOhm with 5 pF to ground at each pin, VREF_IN from 0.8 V through 1 kOhm, and CLK, RST_N and PD through 50 Ohm with 1 ns edges. No figure was taken with another source. The source column says where each figure comes from: "extracted" is transistors with every drawn cell in the bench (DAC array, comparator, bootstrap) as extracted by Magic and every other block from its schematic, with the estimated wires between blocks; "model" is the real-number model on block runs of the same corner. Every figure was made by the `signoff run signoff/adc.toml` named under Sources.

| Parameter | Source | Min | tt | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| SNDR, -1 dBFS at 999.3 kHz | model | 59.50 | 60.30 | 60.51 | dB | at least 55 at the worst corner, 58 at tt (stretch); project 59 at every corner |
| SNDR, -1 dBFS at 968.75 kHz, 64 conversions, silent in transient | extracted | 59.37 | 60.27 | 61.35 | dB | project 55 at every corner |
| Model against transistor codes, three inputs | model, extracted | 0 | 0 | 1 | LSB | at most 2 |
| Model against transistor codes, the 64 conversions of the -1 dBFS sine at 968.75 kHz, model fed the pin voltages | model, extracted | 1 | 1 | 1 | LSB | project 2 |
| Largest charge step against its weight, in forced conversions near mid-scale, LSB of a least-squares fit at the corner | extracted | 0.034 | 0.034 | 0.038 | LSB | project 0.2 |
| INL of six DC inputs against their fitted line | extracted | 0.37 | 0.45 | 0.45 | LSB | at most 3 at tt, 4 at every corner |
| Gain error against +-VREF | extracted | -11.4 | -10.4 | -9.5 | % | reported |
| Code shift under 50 mV p-p, 7.3 MHz supply ripple | extracted | 1 | 1 | 1 | LSB | at most 3 |
| Analog supply power, converting | extracted | 0.69 | 0.84 | 1.03 | mW | at most 1.2 at tt |
| Aperture delay, clock pin to the held value, 0 % of full scale | extracted | 1.288 | 1.445 | 1.527 | ns | stated |
| Comparator offset, sigma of 30 samples | extracted | | 4.72 | | mV | at most 8 (5 stretch) |
| Comparator noise, input-referred, .noise estimate | extracted | 102 | 154 | 239 | uV rms | project budget 450 |
| Comparator decision, 0.1 LSB at 0.50 V common mode | extracted | 1.95 | 2.66 | 4.52 | ns | project budget 5 |
| Reference buffer phase margin | extracted | 87.5 | 89.6 | 90.6 | deg | at least 55 |
| Start-up, VREF within 1.5 mV after a 1 us supply ramp | extracted | 1.56 | 1.97 | 2.39 | us | at most 5 |
| Least MSB-array redundancy | extracted | 30.91 | 30.97 | 31.03 | LSB | at least 0 |
| Binary LSB-array excess | extracted | 0.011 | 0.012 | 0.013 | LSB | at most 0.5 |
| VREF error over the comparator's integration windows | extracted | 0.17 | 0.22 | 0.39 | mV | project budget 0.5 |
| Sampling switch gate drive while tracking | extracted | 1.48 | 1.54 | 1.56 | V | project budget 1.4 |
| Largest bootstrap device voltage, VDDA 1.71 and 1.89 V | extracted | 1.814 | 1.922 | 1.924 | V | project budget 1.95 |
| Reference buffer power | extracted | 0.62 | 0.74 | 0.89 | mW | project budget 0.75 at tt |
| Differential full scale (dac_weights) | extracted | 707.5 | 716.1 | 723.3 | mV peak |  |

The steps of that row are read by dac_weights with the comparator's tail dumped. In a conversion the steps in volts change with the input level, because the comparator's input capacitance follows the residue between decisions, while the charge steps, which the decisions follow, do not (Model). The comparator noise is an estimate from .noise on the first stage held in evaluation, because ngspice has no periodic noise analysis and its devices are silent in transient. The model uses that estimate and says so in its output. Blocks that are not drawn carry estimated wire loads on their nets (README, Estimated wire loads). The comparator, the gate drive, the tracking error, the aperture delay and the device voltages of the switch moved from schematic to extracted figures with the drawing of those cells, as did every figure of the whole converter.

## Model

The model (rtl/adc_model.sv) is a real-number, timed SystemVerilog description of the analog core that drives the real sar_logic. Its parameters come from block runs of the same corner inside the bench that uses it.

| Part | Model | Block run |
|---|---|---|
| Sampler | the input difference held through the tracking memory of the conversion before, then passed through the input transfer (gain, cubic term and offset), with the kT/C noise of the sampling capacitance | sampler (tracking), dac_weights (input transfer) |
| DAC | each group's charge step as it occurs in a conversion near mid-scale | dac_weights |
| Reference | the VREF error that each step leaves at the decision that follows it, acting on every plate still on VREF | dac_weights |
| Comparator | noise drawn from a fixed seed, interpolated in the top-plate common mode between its 0.50 V and 0.9 V figures, and the decision time | comparator_noise |

dac_weights converts on the extracted array with the samplers, switches, comparator, reference buffer and bias generator of the converter, with forced decisions at the converter's timing: a settling conversion, one of +0.5 LSB and one of -0.5 LSB, so that every group steps once on each side, two of +-90 % and two of +-45 % of full scale. The comparator's tail stays dumped, so its input pair is off and each plate carries a charge nearly linear in its own voltage. Each step is read as the change of the top-plate differential between the decision before it and the decision after it, less the part of the VREF error that the plates still on VREF carry, and is then the array's charge step, which the decisions follow. In the converter the tail is on between decisions, the pair's share of it follows the residue, and each plate's capacitance moves by up to 20 fF, so the steps in volts change with the input level, while the charge steps do not. The residues of the four large conversions give the input transfer by least squares, which carries the switch's charge and the charge that the top plate's voltage-dependent parasitics hold between the sampled voltage and the decisions. The comparator noise is an estimate from .noise, and the model adds no comparator offset, because the comparator's offset comes from mismatch alone and the corner runs draw none.

| Input transfer | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain | 0.9985 | 0.9985 | 0.9986 |
| Cubic term at +-90 % of full scale, LSB | 0.11 | 0.26 | 0.06 |

The model samples its pins at the aperture delay of its corner (Timing), between the testbench's updates of a continuous input. The nyquist bench feeds it the pin voltages recorded in its transistor run, and prints its SNDR on them with its noise and without, beside the transistors' own.

| Corner | Transistors, silent | Model | Model without noise | Unit |
|---|---|---|---|---|
| tt | 60.27 | 59.13 | 60.02 | dB |
| ss_cold | 59.37 | 59.77 | 60.15 | dB |
| ff_hot | 61.35 | 59.92 | 62.03 | dB |

The transistors are silent in transient, so their record compares with the model without noise, which follows them within 0.8 dB at every corner. The two differ by one LSB in 15 to 18 of the 64 codes, which can move the SNDR of a 64-conversion record by up to about 2 dB either way (design failures, "Model and transistors one LSB apart"). The model with its noise is the one that the specification's SNDR row judges.

Over the model's own 100 capacitor-mismatch draws on the tt block runs of commit 1a76478 (doc/model_mismatch.md) the worst draw gives 59.87 dB, the 10th percentile 59.99 dB and the median 60.17 dB. Its code-density linearity on the same block runs is a DNL from -0.13 to +0.11 LSB and an INL within 0.14 LSB, with no missing code (doc/model_density.md).

![Model output spectrum at tt](spectrum.png)

![SNDR by corner, model and transistors](sndr_corners.png)

## DC transfer

![DC codes at tt](dc_codes.png)

The six DC inputs at -90, -54, -18, +18, +54 and +90 % of the nominal full scale gave the codes 51, 235, 420, 604, 788 and 972 at tt on transistors with the extracted array, comparator and switches.

## Logic

sar_logic is synthesised and routed by the kit's stock OpenROAD flow for sky130hd (flow/), with the flow's own Verilog front end, which maps the logic to 51 reset flops and 10 set flops of the kit (dfrtp and dfstp). The clock of every flip-flop but the release synchroniser passes one kit clock gate (sky130_fd_sc_hd__dlclkp_1), and CLKC is ~CLK through a second one, enabled by the window register, so CLKC cannot glitch whatever the clock tree's skew. CLKC is a generated clock on its port. The routed block has no routing violation, and worst setup and hold slacks of 4.558 and 0.663 ns at the slow corner (ss_n40C_1v60) and 6.617 and 0.213 ns at the fast corner (ff_n40C_1v95), with a 5 % derate. The routed netlist of the CI run of commit c92b6f7, with the weights 385 and 257, passed the 338 checks of a copy of the logic testbench that reads the two counts as numbers, simulated once outside CI with the kit's functional cell models; that was not repeated on the routed netlist of the binary weights.

## Layout

The DAC array, the comparator and the bootstrapped switch are drawn by Magic Tcl scripts from the kit's device generators, and every converter bench simulates them as extracted by Magic. The other blocks are simulated from their schematics, with estimated wire loads, and the wires between blocks are estimated in one cell (routes).

| Cell | Size | Area | Checks |
|---|---|---|---|
| dac_array | 204.3 x 69.4 um | 14,176 um2 | DRC, LVS, array_weights (`signoff run signoff/dac.toml`) |
| comparator | 49.4 x 44.1 um | 2,178 um2 | DRC, LVS, systematic offset (`signoff run signoff/comparator.toml`) |
| bootstrap, placed twice | 18.3 x 34.9 um | 637 um2 each | DRC, LVS, gate drive and tracking (`signoff run signoff/bootstrap.toml`) |
| reference buffer capacitors, not drawn | | about 8,400 um2 | 7,600 um2 of MIM plates with their spacing |

Together these cells and capacitors take about 26,000 um2 before routing, without the logic, the DAC switches and the buffer's transistors.

![DAC array](dac_array.png)

Every MSB unit of the array sits in its own cell of a grounded met4 grid and TOP is joined in met5 above it, so the largest distance of an MSB group's step from its share of the M12 step is 0.012 to 0.015 LSB on the extracted array alone (array_weights, project limit 0.05 LSB), with 994 fF of extracted wiring.

![Comparator](comparator.png)

The comparator's input pair is a common-centroid cross-quad (A B B A over B A A B) of 5 um lvt fingers with a dummy at each end of each row, on one tail node. The stages from the load capacitors up are mirrored about the vertical axis, INP and INN rise in met3 outside the dummies' VDDA straps, and CLKC runs on the axis between xp and xn, crossing neither input. The tail dump (the inverter pair on SAMPLE and the switch from the tail to VSS) sits in a row at the bottom left, more than 3 um from the INP riser, and joins the tail by one met2 strap. Its systematic offset without mismatch, found by bisection to 0.05 mV with the inputs floating on 1.2 pF and SAMPLE low, is 0.075, 0.025 and 0.225 mV at tt, ss_cold and ff_hot (the same at 0.9 V and 0.5 V common mode within 0.05 mV). A CLKC spur over the INP riser alone, planted as a fault, moves it to 1.225 to 1.875 mV.

![Bootstrap](bootstrap.png)

The bootstrap's boost capacitor has its met3 bottom plate on Q and its top plate on P, which a via stack joins to XMCH and XMPG in their own n-well. The boosted gate G is one short met1 run on the devices' far side from TOP, with 0.18 fF to TOP. An 8 fF capacitor on X (XCX) offsets the 0.4 fF that the join switch couples from TOP to X, which would otherwise add to the bridge.

## Sources

The electrical characteristics, the aperture delays, the power-down figures, the model's SNDR and agreement, the nyquist records, the logic bench (0 failures, 0 unknown outputs) and the flow's figures come from the whole `signoff run signoff/adc.toml` of the clean-clone CI run of commit 1a76478 (2026-12-25), which ended in SIGNOFF PASS, and the cells' own rows from `signoff run` of comparator.toml and bootstrap.toml in the same CI run. The routed netlist's 338 checks come from a copy of the logic testbench run by hand on the routed netlist of the CI run of commit c92b6f7. The crossings come from `make crossings` on commit c92b6f7, before the comparator's tail dump. The array's layout figures come from `signoff run signoff/dac.toml` on the array of commit 1d13a78, which later commits keep. The mismatch and code-density records were made by scripts/model_sweeps.tcl on block runs at tt of commit 1a76478.

The plots are made by `make plots` (scripts/plots.tcl) from that run, and the layout pictures by `make layout-png` (scripts/layout_png.py) from the built GDS.
