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
| comparator | PMOS-input double-tail dynamic comparator with an output latch; its tail of twelve bias units is always on and biased through a local filtered line, which ASSIST shorts after power-down |
| ref_ota, ref_follower | two-stage Miller OTA with a series-resistor zero, driving a replica nfet_01v8_lvt follower in deep n-well; the main follower (eleven copies) drives VREF through an RC filter, with 12.7 pF of decoupling |
| bias_gen | beta-multiplier current reference with start-up |
| sar_logic | sequencer, switch control, digital error correction and power-down control in SystemVerilog, with the kit's clock gates on the flip-flops and on CLKC |

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.9 V common mode |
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

A conversion takes 16 cycles of CLK: 4 of tracking and 12 decisions. SAMPLE falls on the rising edge that starts cycle 4, and the comparator evaluates in the low half of each of cycles 4 to 15. The decisions are summed with the weights 384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2 and 1.

| Parameter | Value |
|---|---|
| Clock | 32 MHz (31.25 ns) |
| Conversion rate | 2 MS/s, one conversion every 16 clocks |
| Sample instant | rising CLK edge that starts cycle 4 |
| CODE latency | CODE is loaded on the rising edge that starts cycle 1 of the next conversion, 13 clocks after the sample instant |
| VALID | high for one clock from that edge, once every 16 clocks |
| First VALID after reset | follows the 18th rising CLK edge after RST_N is released, and carries the first conversion after release |
| Reset | RST_N low holds SAMPLE and CLKC low, every plate at VREF, CODE at 0 and VALID low |

The first conversion after reset is complete, but the bootstrap capacitors charge while SAMPLE is low, so the benches leave it out.

## Power-down

PD high turns off every bias of the converter. It acts on the analog blocks directly, so the converter also powers down with CLK stopped, and every node that it turns off is pulled to a rail. PD reaches the VDDA domain only through NMOS gates to VSS and inverters supplied from VDDA, so a VDDD-level PD up to 0.18 V below VDDA leaves no PMOS partly on.

| Block | In power-down |
|---|---|
| sar_logic | held as in reset: SAMPLE and CLKC low, every plate on VREF, VALID low, ASSIST high; CODE keeps its last value; the clock of every flip-flop but the release synchroniser is gated off |
| bias_gen | IBIAS at VDDA and NB at VSS, with the start-up's pull-down path opened |
| ref_ota | tail and sinks off, OUT at VSS, first-stage output X1 at VDDA |
| ref_follower | GATE and G2 at VSS, so both followers are off and VREF falls to VSS |
| comparator | local bias line pbias at VDDA, tail off; ASSIST shorts the bias filter for 32 clocks after release |
| bootstrap, dac_switches | static, as in reset |

A conversion under way when PD rises is dropped and gets no VALID. The release is synchronised to CLK by two flip-flops, and the converter starts converting on the third rising edge after it, while the analog blocks restart at the release itself. For its first 32 clocks ASSIST bypasses the resistor of the kickback filter, so the main follower's gate and VREF charge quickly, and shorts the comparator's bias filter, whose capacitors would otherwise drag the shared bias line and with it VREF for about a microsecond. VALID stays low for a fixed count, the defined wake-up time.

| Parameter | Value |
|---|---|
| Wake-up time | 83 clocks from the first rising CLK edge after PD falls to the edge that raises VALID, 2.594 us at 32 MHz, plus the time from the release to that first edge |
| First VALID after wake-up | carries the fifth conversion after the release, sampled on the edge 70 clocks (2.19 us) after the first edge; the four before it are converted but not strobed |
| ASSIST | high in power-down and for 32 clocks after the first edge (1.0 us) |
| RST_N during power-down | the logic stays held, and the wake-up counts from the release of PD |

The wake-up holds only while RST_N stays high from the release of PD until the first VALID. A reset during the wake-up count ends ASSIST and reloads the count of one slot that follows a reset, so a VALID can then come before VREF has settled, and a release of PD while RST_N is low leaves a plain reset without the assist.

The figures below come from the wake bench, a whole-converter deck on transistors with the extracted array, and from the flow's power report, in the run named under Sources. The wake bench converts +90 % of full scale, holds PD high for 2.5 us with CLK running, and releases it in the low half of a clock cycle, 14 ns before the first rising edge.

| Parameter | Source | tt | ss_cold | ff_hot | Unit | Specification |
|---|---|---|---|---|---|---|
| Wake-up time, PD release to the first VALID | extracted | 2.608 | 2.608 | 2.608 | us | at most 3 |
| First code after wake-up against the code before power-down | extracted | 0 | 0 | 0 | LSB | within 1 |
| VREF error over the first valid conversion's integration windows | extracted | 0.110 | 0.078 | 0.188 | mV | project budget 0.5 |
| VREF within 0.5 mV of its value before power-down, from the release | extracted | 0.749 | 0.717 | 0.936 | us | printed |
| VDDA current in power-down | extracted | 0.0042 | 0.0011 | 2.25 | uA | at most 1 at tt, project budget 5 at every corner |
| VDDD current of the logic in power-down, CLK at 32 MHz | routed logic, tt Liberty | 13.6 | | | uA | estimate |

The VDDA current is the average over the last 0.5 us of power-down, taken from the transient. The logic runs in d_cosim and draws no current in simulation, so its figure is an estimate from the flow's power report on the routed block with the kit's tt Liberty at 1.8 V: both clock gates shut, every input at rest, and the clock tree ahead of the gates, the gates and the release synchroniser switching at 32 MHz (24.5 uW). With CLK stopped the logic leaks about 2 nW in the same Liberty. At the crossings of the ranges the VDDA current is up to 2.25 uA at 125 C (ff_hot_split_supply), and the VREF error of the first valid conversion up to 0.453 mV at ff, 125 C and 1.71 V with resistors and capacitors high, where VREF settles 1.78 us after release (doc/crossings.md).

![Power-down and release at tt](wake.png)

## Electrical characteristics

The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 125 C, resistors and capacitors low). Minimum and maximum are the least and greatest of the three corners. The source column says where each figure comes from: "extracted" is the drawn DAC array as extracted by Magic, with every other block from its schematic on transistors; "schematic" is transistors from the schematics alone; "model" is the real-number model on block runs of the same corner. Every figure was made by the `signoff run signoff/adc.toml` named under Sources.

| Parameter | Source | Min | tt | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| SNDR, -1 dBFS at 999.3 kHz | model | 57.47 | 58.53 | 60.05 | dB | at least 55 at the worst corner, 58 at tt (stretch) |
| Model against transistor codes, three inputs | model, extracted | 1 | 2 | 5 | LSB | at most 2 (missed at ss_cold, pending) |
| INL of six DC inputs against their fitted line | extracted | 0.81 | 0.81 | 1.70 | LSB | at most 3 at tt, 4 at every corner |
| Gain error against +-VREF | extracted | -11.1 | -9.8 | -8.7 | % | reported |
| Code shift under 50 mV p-p, 7.3 MHz supply ripple | extracted | 1 | 1 | 2 | LSB | at most 3 |
| Analog supply power, converting | extracted | 0.68 | 0.83 | 1.02 | mW | at most 1.2 at tt |
| Comparator offset, sigma of 30 samples | schematic | | 4.92 | | mV | at most 8 (5 stretch) |
| Comparator noise, input-referred, .noise estimate | schematic | 94 | 145 | 231 | uV rms | project budget 450 |
| Comparator decision, 0.1 LSB at 0.50 V common mode | schematic | 1.48 | 2.44 | 4.30 | ns | project budget 5 |
| Reference buffer phase margin | schematic | 87.6 | 89.7 | 90.7 | deg | at least 55 |
| Start-up, VREF within 1.5 mV after a 1 us supply ramp | schematic | 1.28 | 2.05 | 2.42 | us | at most 5 |
| Least MSB-array redundancy | extracted | 30.86 | 30.98 | 31.10 | LSB | at least 0 |
| Binary LSB-array excess | extracted | 0.009 | 0.012 | 0.013 | LSB | at most 0.5 |
| VREF error over the comparator's integration windows | extracted | 0.14 | 0.17 | 0.26 | mV | project budget 0.5 |
| Sampling switch gate drive while tracking | schematic | 1.51 | 1.57 | 1.59 | V | project budget 1.4 |
| Largest bootstrap device voltage, VDDA 1.71 and 1.89 V | schematic | 1.861 | 1.946 | 1.948 | V | project budget 1.95 |
| Reference buffer power | schematic | 0.62 | 0.73 | 0.87 | mW | project budget 0.75 at tt |
| Differential full scale (dac_weights) | extracted | 705.3 | 718.7 | 727.9 | mV peak | |

The comparator noise is an estimate from .noise on the first stage held in evaluation, because ngspice has no periodic noise analysis and its devices are silent in transient. The model uses that estimate and says so in its output. Blocks that are not drawn carry estimated wire loads on their nets (README, Estimated wire loads).

## Model

The model (rtl/adc_model.sv) is a real-number, timed SystemVerilog description of the analog core that drives the real sar_logic. Its parameters come from block runs of the same corner inside the bench that uses it.

| Part | Model | Block run |
|---|---|---|
| Sampler | the input difference held through the tracking memory of the conversion before, then scaled by the input gain and shifted by the input offset, with the kT/C noise of the sampling capacitance | sampler (tracking), dac_weights (input gain and offset) |
| DAC | each group's step as it occurs in a conversion near mid-scale | dac_weights |
| Reference | the VREF error that each step leaves at the decision that follows it, acting on every plate still on VREF | dac_weights |
| Comparator | noise drawn from a fixed seed, interpolated in the top-plate common mode between its 0.50 V and 0.9 V figures, and the decision time | comparator_noise |

dac_weights converts on the extracted array with the samplers, switches, comparator, reference buffer and bias generator of the converter, with forced decisions at the converter's timing: a settling conversion, one of +0.5 LSB and one of -0.5 LSB, so that every group steps once on each side, and two of +-90 % of full scale. Each step is read as the change of the top-plate differential between the decision before it and the decision after it, less the part of the VREF error that the plates still on VREF carry. The residues of the two large conversions give the input gain and offset, which carry the charge that the top plate's voltage-dependent parasitics hold between the sampled voltage and the decisions. The comparator noise is an estimate from .noise, and the model adds no comparator offset, because the comparator's offset comes from mismatch alone and the corner runs draw none.

Over 100 draws of capacitor mismatch at tt, the model's SNDR is 57.97 dB at the 10th percentile and 57.44 dB in the worst draw (median 58.48 dB) (doc/model_mismatch.md). Its code-density linearity at tt is a DNL from -0.11 to +0.60 LSB and an INL within 0.59 LSB, with no missing code (doc/model_density.md). With its noise set to zero the model gives 58.88, 60.29 and 58.45 dB at tt, ss_cold and ff_hot, against 60.90 dB for ideal steps, because at large residues the comparator's voltage-dependent input capacitance moves the steps as they occur in a conversion (M8 0.22 LSB over its weight at tt).

![Model output spectrum at tt](spectrum.png)

![Model SNDR by corner](sndr_corners.png)

## DC transfer

![DC codes at tt](dc_codes.png)

The six DC inputs at -90, -54, -18, +18, +54 and +90 % of the nominal full scale gave the codes 53, 236, 420, 604, 788 and 970 at tt on transistors with the extracted array.

## Logic

sar_logic is synthesised and routed by the kit's stock OpenROAD flow for sky130hd (flow/), with the flow's own Verilog front end, which maps the release synchroniser and the wake and assist counts to the kit's set-and-reset flops. The clock of every flip-flop but the release synchroniser passes one kit clock gate (sky130_fd_sc_hd__dlclkp_1), and CLKC is ~CLK through a second one, enabled by the window register, so CLKC cannot glitch whatever the clock tree's skew. CLKC is a generated clock on its port. The routed block has no routing violation, and worst setup and hold slacks of 4.534 and 0.963 ns at the slow corner (ss_n40C_1v60) and 6.612 and 0.297 ns at the fast corner (ff_n40C_1v95), with a 5 % derate. The routed netlist, simulated with the kit's functional cell models in the logic testbench once outside CI, passed its 111 checks.

## Layout

![DAC array](dac_array.png)

The array occupies 204.3 x 69.4 um (14,176 um2), with 994 fF of extracted wiring, and is DRC clean in Magic and the kit's KLayout deck and LVS clean (`signoff run signoff/dac.toml`). Every MSB unit sits in its own cell of a grounded met4 grid and TOP is joined in met5 above it, so the largest distance of an MSB group's step from its share of the M12 step is 0.012 to 0.015 LSB on the extracted array alone (array_weights, project limit 0.05 LSB).

## Sources

The electrical characteristics, the power-down figures, the model's SNDR and agreement, the logic bench (0 failures, 0 unknown outputs) and the flow's figures come from `signoff run signoff/adc.toml` on commit 2775456 (2026-12-24). Against the run of commit c577720, which gave the earlier figures, the comparator offset reads 4.92 mV (5.31 mV), the agreement 2 LSB at tt and 5 LSB at ss_cold (1 and 4 LSB), and the dc deck's analysis time at tt 128.3 s (533.6 s). The agreement bench on commit 0b371fb, before the power-down logic was routed, gave 5 LSB at ss_cold and 2 LSB at ff_hot on this machine, so the ss_cold figure moved with the machine's simulation set-up and not with the circuits. The comparator's assist switch (commit 2775456 against 59259c0) moved the agreement from 1 to 2 LSB at tt and from 2 to 1 LSB at ff_hot, and two DC codes by 1 LSB at ss_cold and ff_hot (INL 1.20 to 1.70 LSB at ss_cold). The comparator offset read 4.92 mV on both commits. The crossings come from `make crossings` on the same commit. The layout figures come from `signoff run signoff/dac.toml` on the array of commit 1d13a78, which later commits keep. The mismatch and code-density records were made by scripts/model_sweeps.tcl on the block runs at tt of the run of c577720.

The plots are made by `make plots` (scripts/plots.tcl) from that run, and the layout picture by `make layout-png` (scripts/layout_png.py) from the built GDS.
