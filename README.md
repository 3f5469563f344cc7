# caret-bridge

caret-bridge is a 10-bit, 2 MS/s differential SAR ADC on SKY130 (sky130A) for the telemetry path of a power-management chip whose switching drivers share its supply. The input is sampled on the top plates of a bridge capacitor DAC through bootstrapped NMOS switches, and the bottom plates are switched set-and-down from VREF to ground. The DAC uses the equivalent split capacitor: one unit taken from the MSB array reappears in the 4-bit LSB array as its 16-unit equivalent (L16), the LSB dummy shrinks from 30 to 14 units, and the bridge stays an integer 3 units. Every MSB-array decision, the last one included, therefore keeps redundancy, so a supply or reference kick during its settling does not become a wrong code.

A conversion takes 16 cycles of a 32 MHz clock: 4 of tracking and 12 decisions. The twelve weights (384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2, 1) are summed by the digital error correction into a 10-bit code. An on-chip buffer derives VREF from a 0.8 V reference input.

```
 VINP --[bootstrap]--+ TOPP, XP                    VREF_IN --[ref_ota]--+--[replica follower]--+ FB
                     |                                                  |
                     +--[dac_array: MSB | bridge | LSB]                 +--[RC]--[main follower]--+ VREF
                     |        bottom plates <--[dac_switches]<-- DNP, DNN <---+                   |
 VINN --[bootstrap]--+ TOPN, XN          (VREF or ground)                     |    (to dac_switches)
                     |                                                        |
                     +--[comparator]--OUTP/OUTN-->[sar_logic in d_cosim]------+--> CODE[9:0], VALID
                           ^   ^                          ^
                      CLKC |   +-- IBIAS [bias_gen]       +-- CLK, RST_N
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.9 V common mode |
| VREF_IN | analog in | 0.8 V reference, buffer input |
| CLK | in | 32 MHz clock, VDDD levels |
| RST_N | in | asynchronous reset, active low |
| CODE[9:0] | out | corrected code, straight binary, 511 or 512 at zero input |
| VALID | out | high for one clock when CODE is new, every 16 clocks; the first strobe follows the 18th rising edge after reset release |
| VDDA, VDDD | supply | analog and logic supplies, 1.71 to 1.89 V |
| VSS | ground | common ground |

The nominal differential full scale is +-750 mV (dac_weights at tt), against +-VREF, because the top-plate parasitics add to the array's 32.8 units. Benches place their inputs at fractions of this full scale, kept once in `benches/full_scale.inc`.

## Results

Every figure below comes from `signoff run signoff/adc.toml` on 2026-12-23, simulated on the schematic (no layout is drawn yet). The run on commit 7bc0a62 made them, and the CI run of commit 90cbdde in a fresh clone gave the same figures, the ngspice analysis times aside. Rows named in the left column are the specification's; the others are the project's own rows, which print the plan's budgets and gate nothing.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (dc.bad_conversions) | 0 | 0 | 0 | 0 |
| linearity_tt, linearity (dc.inl_lsb) | 3 at tt, 4 | 0.45 LSB | 0.62 LSB | 0.43 LSB |
| gain_error (dc.gain_error_pct) | reported | -6.0 % | -5.7 % | -6.5 % |
| power (dc.power_mw) | 1.2 mW at tt | 0.70 mW | 0.59 mW | 0.84 mW |
| supply_ripple (ripple.code_shift_lsb) | 3 LSB | 1 LSB | 2 LSB | 1 LSB |
| comparator_offset (sigma of 30 samples) | 8 mV (stretch 5) | 4.34 mV | | |
| buffer_phase_margin | 55 deg | 90.0 deg | 90.9 deg | 88.0 deg |
| startup (settle_us) | 5 us | 1.92 us | 2.30 us | 1.53 us |
| msb_redundancy (msb_margin_lsb) | 0 LSB min | 31.0 LSB | 31.1 LSB | 30.9 LSB |
| lsb_binary (lsb_excess_lsb) | 0.5 LSB | 0.0002 LSB | 0.0024 LSB | -0.0019 LSB |
| sndr, model_agreement, logic and flow rows | | not built | | |
| vref_recovery (dc.vref_error_mv) | 0.5 mV | 0.40 mV | 0.34 mV | 0.52 mV, unmet |
| bridge_ratio (lsb_ratio_error_pct) | 1 % | -0.02 % | -0.09 % | 0.08 % |
| gate_drive (sampler) | 1.4 V | 1.62 V | 1.57 V | 1.62 V |
| tracking_error (sampler) | 0.25 LSB | 0.0002 LSB | 0.0005 LSB | 0.026 LSB |
| comparator_noise (.noise estimate, worse common mode) | 450 uV | 173 uV | 112 uV | 263 uV |
| comparator_decision (0.1 LSB, 0.55 V) | 5 ns | 2.10 ns | 2.98 ns | 1.63 ns |
| reference_ripple (buffer_ripple) | 3 mV | 2.17 mV | 2.30 mV | 2.19 mV |
| buffer_power (buffer_ripple) | 0.75 mW at tt | 0.67 mW | 0.57 mW | 0.81 mW |
| dc_analysis_time (ngspice's analysis time of the dc deck) | 600 s | 229 s | 213 s | 220 s |

The six DC inputs at -90, -54, -18, +18, +54 and +90 % of full scale gave the codes 52, 236, 420, 604, 787 and 971 at tt, 54, 237, 420, 604, 787 and 969 at ss_cold, and 50, 234, 419, 604, 789 and 973 at ff_hot. The comparator noise is an estimate from .noise on the first stage held in evaluation, because ngspice has no periodic noise analysis and its devices are silent in transient. The VREF error at the comparator clock edges misses the plan's 0.5 mV budget at ff_hot by 17 uV. It is a project row, and the converter's own rows are met there.

The unmet VREF budget stands in `signoff/pending` too. What is not built yet (the real-number model and its sine fit, the agreement bench, the logic bench around the model, the OpenROAD flow, the drawn DAC array and the four planted faults) stands in `signoff/pending`, which CI prints. The block benches have not yet been run at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the leaf blocks bootstrap, dac_array, dac_switches, comparator, ref_ota, ref_follower, bias_gen, and the parents refbuf, adc_core and adc_top |
| rtl/ | sar_logic in SystemVerilog and its d_cosim wrapper sar_cosim |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | Tcl measurements of the dc, ripple and dac_weights benches |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | Tcl tests of the measurements, the logic's self-checking testbench, and their cases |
| doc/ | design review and design failures |

## Running

The sign-off tool `signoff` must be installed; the project judges nothing itself, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. The machine image must also provide ngspice with its Icarus shim for d_cosim, Icarus Verilog, and sky130A under `$PDK_ROOT`. Both commands below install the Debian packages they use (tcl, procps) and build the logic from source.

| Command | What it does |
|---|---|
| `make codes` | runs the whole converter on transistors at tt and prints the six codes and the dc figures |
| `make check` | the test command: the measurement tests, the logic testbench, `signoff run` on each configuration in signoff/, then the pending list |

A whole `bash .ci/run` (a clean build and `make check`) took 4 min 39 s of wall time on 8 cores in a fresh clone of commit 90cbdde with an empty HOME, on 2026-12-23, and ended in SIGNOFF OPEN with every open item on the pending list. While designing, one bench runs at one corner with `signoff sim signoff/adc.toml BENCH --corner tt`.
