Design review
=============

The plan of caret-bridge was reviewed before design work by reviewers who had no part in it. Each finding below was shown on a concrete case, and the plan carries every fix. The figures of the failing cases are the reviewers' hand calculations. The figures of the fixes come from design runs of the blocks on the schematic: the main follower's current and gm2 from operating points of the reference buffer over the three corners, the dummy size from the estimate of node X in the array's netlist. The last column names the test or run of this repository that covers the finding, or the pending row under which that part is still to come.

Findings 11 to 15 come from a later review of the first cut of the circuits, which read every netlist and bench and reran the dc deck at tt with the top plates, node X, VREF and the comparator clock saved. Their failing figures are from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The N-side switch control was the inverse of the decision, so every undecided N group fell to ground at the end of tracking. TOPN dropped about 0.73 V before the first comparison, and every input below -127 LSB read near 384.
     - high
     - A done flag for each decision. DNP[j] is done and d, DNN[j] is done and not d, and the flags clear at cycle 0 and in reset.
     - ``tests/sar_logic_tb.sv`` checks every DN bit against the decisions made so far and in reset. The dc bench's three negative inputs (rows function_tt and function).
   * - 2
     - The decisions were kept only in the switch controls, which clear at cycle 0 for tracking, while CODE was loaded at cycle 1. An input of +0.30 V (decisions 1,1,0,0,1,0,0,1,0,0,0,0, code 720) read 0.
     - high
     - A result register D[12:1] that tracking does not clear, loaded into CODE at cycle 1.
     - ``tests/sar_logic_tb.sv`` (720 and mid-scale patterns). The dc bench.
   * - 3
     - CODE appears in cycle 1 of the following conversion, so a deck of 3.5 us lost the sixth strobe and fitted INL on five points. The ripple deck lost its last conversion the same way.
     - high
     - Whole-converter decks run 7 x 16 + 2 clocks past reset release (9 x 16 + 2 for ripple) and count strobes.
     - ``scripts/lib/strobes.tcl`` maps strobes to their slots, ``dc_fit.tcl`` counts a missing strobe as a bad conversion and fits no line on fewer than six codes, ``ripple_shift.tcl`` fails a record without nine strobes (tests dc-missing-strobe and ripple-short in ``tests/test_measure.tcl``).
   * - 4
     - Three whole-converter benches at three corners, with ripple as two transients, came to about 170 CPU minutes.
     - high
     - Ripple is one transient of nine conversions. Agreement uses three inputs. The offset ramp has at most 100 comparisons.
     - The dc bench prints ngspice's analysis time (project row dc_analysis_time, 600 s). The CI wall time is recorded in the README.
   * - 5
     - Parasitic capacitance on node X scales every LSB-array weight by k = 48/(48 + C_pX/Cu), which the fixed correction weights do not follow. C_pX = 2 Cu costs about 1 dB of SNDR, and neither redundancy row sees it.
     - medium
     - The LSB dummy is 14 units less the parasitic on X, trimmed against the extracted array (13 units and a 2.5 x 2 um trim). Node X is short and shielded from TOP.
     - dac_weights prints lsb_ratio_error_pct on the extracted array at every corner (project row bridge_ratio, within 1 %).
   * - 6
     - With 3 x 3 um units the SNDR from quantization and capacitor mismatch fell to 54.1 dB at the 10th percentile of 100 draws, which the locked SNDR row on extracted weights cannot see.
     - medium
     - 4 x 4 um units, each its own device so that each draws its own mismatch.
     - ``spice/dac_array.sp`` and the extracted array. The dc deck with 5 mismatch samples at tt (project rows mismatch_function and mismatch_linearity). The 100-draw SNDR of the model waits for the model (pending ``model``).
   * - 7
     - The L16 step draws about 140 fC from VREF just before decision 8, which has no redundancy, and the decoupling capacitor, follower current and power line had not been sized together.
     - medium
     - C_dec and the main follower sized together. The first cut had 14.5 pF and 300 uA. At the crossing ff, 125 C, 1.71 V with resistors and capacitors high, VREF was still 0.76 mV off at the decision after the M12 step, so the follower now has eleven copies (330 uA) and C_dec is 12.7 pF, because the decay C_dec/gm2 dominates at 15.6 ns.
     - dc prints vref_error_mv over the comparator's integration windows (project row vref_recovery, 0.5 mV). buffer_ripple prints the buffer's power (project row buffer_power).
   * - 8
     - The top-plate parasitic puts the full scale near +-0.72 V, so an input at +90 % of +-VREF drives the code to the rail.
     - medium
     - Benches place inputs at fractions of the nominal full scale, kept once in ``benches/full_scale.inc`` from the dac_weights bench.
     - dc counts a code at a rail as a bad conversion and reports gain_error_pct.
   * - 9
     - A bare switched tail lets the comparator overdrive swing from near 0 V at ss_cold to 1.1 V at ff_hot and 0.53 V common mode, where the noise rises to about 1.1 mV.
     - medium
     - The first-stage current is set by a tail of IBIAS units from bias_gen. The noise is held at both common modes at every corner.
     - comparator_noise at 0.50 V and 0.9 V common mode, every corner (project row comparator_noise). The model's noise against common mode waits for the model (pending ``model``).
   * - 10
     - After reset release the edge that starts cycle 1 loaded CODE and raised VALID although nothing had been converted, so a false code (zero, or left over from an interrupted conversion) was strobed as valid. A bench that dropped the early strobe would hide it.
     - high
     - A flag cleared by reset and set in cycle 4 gates the CODE load and VALID. The first VALID follows the 18th rising edge after release.
     - ``tests/sar_logic_tb.sv`` checks the first strobe at edge 18 and no strobe after a mid-conversion reset. ``dc_fit.tcl`` counts any strobe off its slot as a bad conversion (test dc-false-strobe).
   * - 11
     - The top-plate common mode at the last decisions of a conversion is 0.512 to 0.52 V, below the 0.55 V at which comparator_noise measured noise and decision time, so the bench missed the worst point that the converter reaches.
     - medium
     - comparator_noise measures at 0.50 V and 0.9 V. dc prints the lowest top-plate common mode at the last comparison (final_cm_v).
     - comparator_noise at every corner (project rows comparator_noise and comparator_decision). dc.final_cm_v at every corner (project row final_common_mode, at least 0.50 V).
   * - 12
     - The comparator's tail units and the reference OTA shared one IBIAS line. Each CLKC edge pulled IBIAS down about 76 mV, and VREF moved 0.6 to 1.1 mV at tt within 3 to 7 ns of the edge, while the comparator integrated. The VREF error was read at the edge itself and missed this.
     - high
     - The tail units take their gate from a local line filtered by about 100 kOhm and 2.4 pF to VDDA inside the comparator. The VREF error is measured from each CLKC edge to the decision.
     - dc.vref_error_mv at every corner (project row vref_recovery, 0.5 mV). The block bench vref_kick (project row vref_kick).
   * - 13
     - Every project row was a stretch row, so a regression in gate drive, bridge ratio, comparator noise or reference ripple passed CI.
     - medium
     - Every project row is binding except dc_analysis_time, which is a time.
     - ``signoff/adc.toml``.
   * - 14
     - The start-up pull-up of bias_gen (W = 0.42, L = 20) lies in a model bin whose Pclm is negative at ss and -40 C. ngspice's model check rejects it, and the sign-off runs with the check off.
     - medium
     - Four W = 0.42, L = 5 devices in series, whose bins check clean.
     - startup at every corner (row startup). The model check was run on the startup deck at the three corners by hand with the check on, outside CI.
   * - 15
     - buffer_ripple wrote its ripple as a hand-listed PWL, so it could differ from the ripple deck's.
     - low
     - The same pulse source as the ripple deck.
     - buffer_ripple at every corner (project row reference_ripple).

Findings 16 to 20 come from a review of the signed-off converter, which read its netlists, benches, layout and model, ran the sampler and the comparator at ss, -40 C and 1.89 V, and made a clean-clone CI run. Their failing figures are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The comparator, sampler and dac_weights benches biased the comparator from an ideal 5 uA source, while bias_gen gives 3.1, 4.8 and 7.4 uA a unit at ss_cold, tt and ff_hot. At ss_cold the tail carried 20.8 uA with its source in triode, and the latch decided in 5.68 ns against the 5 ns budget. The model's parameters came from the same benches.
     - high
     - Every such bench instantiates bias_gen with the reference buffer on the same line. The comparator's tail grew from eight to twelve bias units, 37 uA at ss_cold and 0.5 V, which decides in 4.30 ns there.
     - comparator_noise, comparator_offset, sampler and dac_weights instantiate bias_gen with the reference buffer on the same line (rows comparator_noise, comparator_decision, comparator_offset, gate_drive, tracking_error, msb_redundancy, lsb_binary, bridge_ratio). The model's block runs are the same decks.
   * - 17
     - With VIN at +90 % of full scale, ss, -40 C and VDDA 1.89 V, the bootstrap's gate-discharge cascode saw 2.22 V drain to source at the track-to-hold edge. The kit's 1.8 V models are characterised to 1.95 V, and no corner combines slow, cold devices with the high supply.
     - medium
     - XMGU holds the discharge cascode's source at VDDA while tracking and a 20 fF capacitor paces its fall, so the gate follows the boost capacitor down before the cascode takes over. A switch ties the boost capacitor's bottom plate to the input from the sample level, which stopped it falling to -0.5 V at the start of tracking. The largest device voltage is 1.948 V at ss_cold and 1.89 V.
     - sampler prints stress_v, the largest terminal voltage of any bootstrap device, at VDDA 1.71 V and 1.89 V at every corner (project row device_stress, 1.95 V).
   * - 18
     - The model took its VREF error from comparator clocking alone (0.010 to 0.043 mV, against 0.12 to 0.25 mV while converting) and applied it as independent noise, said that it added the comparator's offset while it used none, and was about 0.3 % higher in gain than the transistors, which left the agreement row at 2 LSB at ff_hot.
     - medium
     - dac_weights switches the extracted array from the reference buffer in forced conversions at the converter's timing. The model takes each group's step from them, less the VREF error on the plates still on VREF, and applies the VREF error that each step leaves at the decision that follows it, on the plates still on VREF. Two forced conversions at +-90 % of full scale give the input gain and offset, which carry the charge of the top plate's voltage-dependent parasitics between the sampled voltage and the decisions. The comparator's offset is left out of the model and the datasheet says so.
     - The agreement bench prints every code pair and the worst difference (row model_agreement: 1 LSB at tt and ff_hot, 4 LSB at ss_cold, where it stands on the pending list). ``tests/test_model.tcl`` checks the step, VREF and gain measurements on known answers.
   * - 19
     - No schematic block carried estimated wire loads: the TOP and X routes to the sampler and comparator, VREF to the 22 switch groups, GATE and G2, the comparator's internal nodes, CLKC and SAMPLE.
     - medium
     - Each block that is not drawn carries a capacitance on each net, with its length and 0.1 fF/um beside it. The loads go when the block is drawn, as the array's did.
     - Every row at every corner, with the loads in.
   * - 20
     - In the extracted array the M8 group was 0.205 LSB over its share of M12 (M3 0.064, M2 0.055), because each M12 unit had about 2.01 fF of bottom-plate-to-top-plate coupling against 2.06 to 2.08 fF in the other MSB groups. The model's SNDR with noise set to zero was 59.86 dB against 60.90 dB for ideal steps.
     - medium
     - Every MSB unit sits in its own cell of a grounded met4 grid that also covers the bottom-plate tracks, TOP is joined in met5 above the grid, and the TOP trunk runs beyond the dummy ring.
     - array_weights in ``signoff/dac.toml`` (project row array_msb_share, 0.05 LSB). The model's SNDR with noise set to zero is stated in the datasheet.

Findings 21 to 25 come from a review of the plan for the power-down mode and for the drawn comparator and sampler, which ran small decks of its own. Findings 21 to 24 are covered by the power-down mode as built. The drawn comparator of finding 25 is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - In power-down the bias generator's start-up stays armed, so its pull-down on IBIAS fights the power-down pull-up: 121 uA at tt with IBIAS at 1.16 V, and every PMOS mirror stays on.
     - high
     - A series NMOS, gated from PD inverted on VDDA, opens the start-up's pull-down path in power-down.
     - The wake bench's pd_current_ua at every corner (project row power_down_current_all, 5 uA, and the specification's power_down_current at tt) and its first code after release (row wake_up).
   * - 22
     - With the OTA output pulled to VSS but its first-stage output X1 left floating, input-pair leakage takes X1 to 0.74 V at ss_cold and the second stage drives 127 uA into the pull-down. At tt and ff_hot X1 stays high.
     - high
     - X1 is pulled to VDDA in power-down, as every node that power-down turns off is pulled to a rail.
     - The wake bench's pd_current_ua, binding at every corner (project row power_down_current_all). The planted fault ``tests/faults/x1_pull_up_missing.patch`` leaves the pull-up out, and that row must fail.
   * - 23
     - A 1 uA power-down budget with CLK running cannot hold: 52 clocked flip-flops draw about 43 uA from VDDD at 32 MHz, which a bench with the logic in d_cosim cannot show.
     - high
     - The budget covers VDDA. The logic gates the clock of every flip-flop but the release synchroniser in power-down, and its VDDD current is stated from the flow's power report.
     - The wake bench (VDDA). ``tests/sar_logic_tb.sv`` fails on any edge of the gated clock in power-down. The flow bench prints the logic's power-down power from the routed block with the tt Liberty (pd_logic_current_ua, stated in the datasheet as an estimate).
   * - 24
     - At +54 % of full scale a code within 1 LSB passes a VREF error of 3 mV, so a wake row there cannot see an unsettled reference. At ss_cold with the passives high VREF came within 0.5 mV 2.24 us after release, which puts a first VALID that waits for it near 3.1 us.
     - medium
     - The wake bench converts at +90 % of full scale and prints the VREF error over the first valid conversion's windows and the analog settle time. For 24 clocks after release (32 before the comparator and the switches were drawn) a wake assist bypasses the kickback filter's resistor and shorts the comparator's bias filter, whose discharge into the shared bias line had left VREF 0.583 mV off at the crossing ff_hot_passives_high.
     - The wake bench's code_error_lsb (row wake_up), wake_us (row wake_up_time), vref_error_mv (project row wake_vref_error, 0.5 mV) and settle_us (printed) at every corner, and at the crossings in ``doc/crossings.md``.
   * - 25
     - The comparator's offset bench steps 0.64 mV and drives its inputs through 1 kOhm and 1.2 pF, so it cannot resolve a 0.5 mV layout row and drains most of any unequal clock coupling before the decision, while the converter's top plates float.
     - medium
     - The drawn comparator's own row finds its systematic offset by bisection to 0.05 mV, with the inputs held floating on about 1.2 pF through a switch that opens before CLKC, at 0.9 V and 0.5 V common mode.
     - ``signoff/comparator.toml``, row comparator_systematic_offset on the extracted comparator at every corner (0.075, 0.025 and 0.225 mV at tt, ss_cold and ff_hot against 0.5 mV), with the planted fault clkc_one_input, a CLKC spur over the INP riser alone, which it reads as 1.175 to 1.875 mV.

Findings 26 to 32 come from a review of the converter with power-down, which made a clean-clone CI run, plotted the wake records at every corner and ran the agreement and sampler decks at ss_cold with the input step moved. Findings 33 to 37 come from a review of the planned change to the weights and the wake-up, which ran the model with patched copies of the logic in Icarus and the logic alone through reset and power-down sequences. Finding 38 comes from a run of the converter on transistors near Nyquist.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The agreement row read 5 LSB at ss_cold. The benches stepped each input 1.5 ns after the clock pin crossed mid-supply, while SAMPLE falls 1.55 to 1.68 ns after it and the boosted gate passes 1.0 V 1.74 to 2.14 ns after it, so each conversion at ss_cold took in about 1.2 % of the next input.
     - high
     - Every bench input steps 12 ns after the sampling edge. The sampler bench measures the aperture delay from the clock pin to the held value at -90, 0 and +90 % of full scale, and the model samples its pins at that delay.
     - The agreement bench at every corner (row model_agreement, binding again). The sampler bench's aperture figures, stated in the datasheet.
   * - 27
     - The steps as they occur in a conversion do not fit the integer weights: with the LSB from a least-squares fit the steps of weights 256, 128, 96 and 64 sat up to 0.30 LSB off at tt and 0.37 LSB at ff_hot, and SNDR fell to 58.53, 60.05 and 57.47 dB.
     - medium
     - The weights of the first two decisions are 385 and 257, fitted to the dac_weights steps at tt (``make weights``).
     - dac_weights (project row weight_residual, 0.2 LSB at every corner). The model bench (project row sndr_every_corner, 59 dB at every corner).
   * - 28
     - The flow's SystemVerilog front end stopped on the kit's clock-gate cell, so the met flow rows stood on the pending list.
     - medium
     - The flow reads the logic with its stock Verilog front end.
     - The flow bench (rows flow_routing, setup_slack_slow, hold_slack_slow, setup_slack_fast and hold_slack_fast).
   * - 29
     - d_cosim cannot abandon a time step, and the wake deck guarded only the PD edges. At another clock within range a run stopped 0.45 us after release while the comparator decided on a bias still settling.
     - medium
     - The deck keeps its 0.2 ns step and its guards at the PD edges, and no guard covers the rest of the wake-up. With the bias generator's output diode and slew assist (finding 30) the comparator's bias settles within about 0.25 to 0.72 us of the release, and the deck ran through at both clocks at tt and ss_cold and with a reset during the wake-up at ss_cold.
     - The wake deck at 28.8 and 35.2 MHz at tt and ss_cold, once outside CI (``make crossings``, recorded in ``doc/crossings.md``).
   * - 30
     - The wake-up count was 83 clocks (2.608 us) while VREF settled within 0.5 mV 0.97, 1.22 and 0.94 us after release, so 1.4 us of the defined wake-up was idle.
     - medium
     - A wake-up timer of 51 clocks (1.608 us from a release 14 ns before the first edge). The bias generator's consumers mirror an output diode outside its loop, and a slew assist pulls IBIAS down from VDDA until it nears its operating point, so VREF settles within 0.5 mV 0.44, 0.72 and 0.25 us after release at tt, ss_cold and ff_hot. With the comparator and the switches drawn, whose larger kick into VREF left two windows over 0.5 mV around the end of ASSIST, ASSIST ends after 24 clocks and VREF settles 0.78, 0.78 and 0.84 us after release.
     - The wake bench's wake_us (row wake_up_time) and margin_us (project row wake_margin, 0.2 us) at every corner, and at the crossings in ``doc/crossings.md``.
   * - 31
     - The bootstrap's largest device voltage was 1.948 V against the 1.95 V of the kit's model range.
     - low
     - A 10 fF capacitor on the bootstrap's sample input after its poly resistor, XMVS widened to 2 um and XMZP narrowed to 0.5 um, which gives 1.939 V at worst over the three corners and the three crossings, at 1.71 and 1.89 V.
     - The sampler bench at 1.71 and 1.89 V at every corner (project row device_stress), on the drawn bootstrap since it was drawn: 1.934 V at worst over the corners and 1.933 V over the crossings.
   * - 32
     - A reset during the wake-up shortened it: RST_N low for 40 ns 0.2 us after release at ss_cold loaded the one-slot reset count, and the logic strobed 0.8 us after release with VREF at 420 mV.
     - medium
     - A wake-up timer in clocks from the release that RST_N neither clears nor reloads, with ASSIST held for its time and no strobe for a conversion sampled before it ends. The timer is defined only after PD has been high, so the converter powers up with PD high.
     - ``tests/sar_logic_tb.sv`` and the logic bench (resets before, across and after the release and at random wake-up cycles, checked in clocks from the release). The wake deck with such a reset at ss_cold, once outside CI (``doc/crossings.md``).
   * - 33
     - Weights in eighths of an LSB, rounded to the 10-bit code, lost SNDR (58.22, 58.74 and 57.56 dB) and doubled the worst DNL, because rounding a fractional sum adds a second quantization.
     - high
     - Integer weights fitted to the steps, no fractional bits.
     - The model bench at every corner (rows sndr and sndr_every_corner). The model's code-density DNL at tt in the datasheet.
   * - 34
     - A residual row in LSB of the steps' sum read 0.29 to 0.31 LSB at ss_cold for weights fitted at tt, because a common gain change counted as residual.
     - medium
     - The row's LSB comes from a least-squares fit of that corner's steps to the weights.
     - dac_weights (project row weight_residual).
   * - 35
     - A moving-input agreement against a model fed the generator's sine cannot pass, because each pin lags the generator by about 6 ns, up to 18 LSB at the zero crossings of a -1 dBFS sine. The model's testbench also held its input constant before sampling.
     - medium
     - The model's testbench moves its input continuously, and the moving-input comparison feeds the model the pin voltages of the transistor run.
     - The moving_agreement bench at every corner (project row moving_agreement, 2 LSB).
   * - 36
     - A reset cancelled ASSIST, and one held across the release stopped the wake-up from starting: the release synchroniser's clear was RST_N or PD.
     - medium
     - RST_N never clears the release synchroniser, the timer or ASSIST.
     - ``tests/sar_logic_tb.sv`` and the logic bench (RST_N held across the release and pulsed across it).
   * - 37
     - Keeping the slot count running through a reset still shortened the wake-up, because the reset re-phases the conversion grid: a 10 ns reset after the fourth edge gave a VALID 37 clocks after release for a conversion sampled 0.75 us after it.
     - medium
     - A flag set on each end of sampling while the timer runs blocks that conversion's strobe.
     - ``tests/sar_logic_tb.sv`` and the logic bench (resets just after each strobe slot, checked in clocks from the release).
   * - 38
     - A -1 dBFS sine near Nyquist at ff_hot gave 52.4 dB on transistors, 60.9 on the model: the input pair steered the tail while sampling.
     - high
     - Tail dumped while tracking, weights fitted to charge steps.
     - nyquist bench (row sndr_transistors).
