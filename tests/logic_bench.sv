`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 31.25;
  localparam int  RANDOM_CONVERSIONS = 600;
  localparam int  RESETS = 32;
  localparam int  POWER_DOWNS = 48;
  localparam int  WAKE_RESETS = 12;
  localparam int  REPORTED = 20;

  // Wake-up clocks are counted from the first rising edge after PD falls, which is clock 0. The
  // first VALID after a plain release comes on clock WAKE_CLOCKS, and only conversions that end
  // sampling on clock TIMER_END or later may be strobed. At most 95 clocks fit in 3 us at 32 MHz
  // with one period of alignment to spare.
  localparam int  WAKE_CLOCKS = 51;
  localparam int  WAKE_LIMIT = 95;
  localparam int  TIMER_END = WAKE_CLOCKS - 13;

  // A common mode of 0.875 V instead of 0.9 V keeps both inputs exact binary fractions, so an
  // input placed on a threshold reaches the comparator without rounding.
  localparam real COMMON_MODE = 0.875;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       clock_running = 1'b1;
  logic       rst_n;
  logic       pd;
  wire  [9:0] code;
  wire        valid;
  wire        assist;

  adc_model dut (
    .VINP  (vinp),
    .VINN  (vinn),
    .CLK   (clk),
    .RST_N (rst_n),
    .PD    (pd),
    .CODE  (code),
    .VALID (valid),
    .ASSIST(assist)
  );

  wire [35:0] outputs = {dut.core.SAMPLE, dut.core.CLKC, assist, dut.core.DNP, dut.core.DNN, code,
                         valid};
  wire [24:0] converting = {dut.core.SAMPLE, dut.core.CLKC, dut.core.DNP, dut.core.DNN, valid};

  real    lsb;
  integer seed = 20240;
  real    levels [$];
  integer edge_cases;
  integer next_level = 0;
  real    level_applied = 0.0;
  integer expected_code = -1;
  logic   reset_seen = 1'b0;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer codes_checked = 0;
  integer first_codes_checked = 0;
  integer wake_codes_checked = 0;
  integer wake_resets_checked = 0;
  integer resets_asserted = 0;
  integer resets_mid_conversion = 0;
  integer power_downs_asserted = 0;
  integer power_downs_mid_conversion = 0;
  integer power_downs_waking = 0;
  integer power_downs_stopped = 0;
  integer power_downs_in_reset = 0;
  integer wake_counts = 0;
  integer assist_counts = 0;
  integer output_samples = 0;
  integer held_samples = 0;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic integer natural(input integer range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Comparisons are strict and W_12 = 1, so the converter rounds up: code k holds inputs in
  // ((k - 512) LSB, (k - 511) LSB], an input on a threshold reads the lower code and zero reads 511.
  function automatic integer ideal_code(input real level);
    real code_real;
    code_real = $ceil(level + 511.0);
    if (code_real < 0.0) return 0;
    if (code_real > 1023.0) return 1023;
    return $rtoi(code_real);
  endfunction

  function automatic integer count_unknown(input logic [35:0] bits);
    count_unknown = 0;
    for (int i = 0; i < 36; i++)
      if ($isunknown(bits[i]))
        count_unknown++;
  endfunction

  task automatic fail(input string what);
    if (failures < REPORTED)
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    failures++;
  endtask

  // edge cases in LSB, then random inputs
  initial begin
    static int thresholds [49] = '{1, 2, 64, 96, 128, 160, 192, 255, 256, 257, 320, 383, 384, 385,
                                 448, 480, 496, 504, 508, 510, 511, 512, 513, 514, 516, 520, 528,
                                 544, 576, 608, 639, 640, 641, 704, 736, 767, 768, 769, 800, 832,
                                 896, 928, 960, 992, 1008, 1016, 1020, 1022, 1023};
    static real extremes [20] = '{0.0, 511.0, 511.5, 512.0, 512.5, 513.0, 520.0, 600.0, 1024.0,
                                  2048.0, -510.5, -511.0, -511.5, -512.0, -512.5, -513.0, -520.0,
                                  -600.0, -1024.0, -2048.0};

    if (!$value$plusargs("full_scale=%f", lsb))
      $fatal(1, "logic_bench: no +full_scale= in volts");
    lsb = lsb / 512.0;

    foreach (extremes[i])
      levels.push_back(extremes[i]);
    foreach (thresholds[i]) begin
      levels.push_back(thresholds[i] - 512.5);
      levels.push_back(thresholds[i] - 512.0);
      levels.push_back(thresholds[i] - 511.5);
    end
    edge_cases = levels.size();

    repeat (RANDOM_CONVERSIONS)
      levels.push_back((2.0 * uniform() - 1.0) * 530.0);
  end

  // clock, stopped where a case asks, and power-up in power-down and reset
  initial clk = 1'b0;
  always #(PERIOD / 2.0)
    if (clock_running)
      clk = !clk;

  initial begin
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
    #1;
    rst_n = 1'b0;
    pd = 1'b1;
  end

  // expected state
  // wake_clock counts rising edges from the first after PD falls (clock 0), whatever RST_N does.
  // The synchroniser holds the logic until clock 1, and its clock gate stays shut until the
  // falling edge after it. ASSIST falls on clock ASSIST_CLOCKS. edges counts rising CLK edges
  // from the one that starts the first conversion after a reset or a release. A conversion that
  // ends sampling before TIMER_END is never strobed, nor is the first slot after a reset or a
  // release.
  integer wake_clock = -1;
  integer edges = 0;
  logic   held = 1'b0;
  logic   gate_shut = 1'b0;
  logic   assist_expected = 1'b0;
  logic   early = 1'b1;
  logic [9:0] code_held = '0;

  always @(posedge pd) begin
    held = 1'b1;
    gate_shut = 1'b1;
    edges = 0;
    early = 1'b1;
    assist_expected = 1'b1;
    wake_clock = -1;
    code_held = rst_n === 1'b1 ? code : '0;
    #1 check_outputs();
  end

  always @(negedge pd)
    #1 check_outputs();

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    code_held = '0;
    if (pd === 1'b0 && !held && edges >= 1 && (edges - 1) % 16 >= 4)
      resets_mid_conversion++;
    edges = 0;
    early = 1'b1;
    #1 check_outputs();
  end

  always @(posedge rst_n)
    #1 check_outputs();

  always @(posedge clk)
    if (pd === 1'b0) begin
      wake_clock++;
      if (assist_expected && wake_clock == dut.core.ASSIST_CLOCKS)
        assist_expected = 1'b0;
      if (!held && rst_n === 1'b1) begin
        edges++;
        if (edges % 16 == 5)
          early = wake_clock < TIMER_END;
      end
      if (wake_clock == 1)
        held = 1'b0;
    end

  always @(negedge clk)
    if (!held && !pd)
      gate_shut = 1'b0;

  // Every flop of the logic but the release synchroniser is clocked from gated_clock, so its
  // rising edges stand for the clock pin of each gated flop.
  always @(posedge dut.core.gated_clock)
    if (gate_shut)
      fail("gated clock edge in power-down");

  // Conversion k tracks from edge 16 k + 1 and samples on edge 16 k + 5; its code is strobed on
  // edge 16 k + 18.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !held && edges % 16 == 1) begin
      if (next_level < levels.size())
        level_applied = levels[next_level];
      else
        level_applied = (2.0 * uniform() - 1.0) * 530.0;
      next_level++;
      vinp = COMMON_MODE + 0.5 * level_applied * lsb;
      vinn = COMMON_MODE - 0.5 * level_applied * lsb;
    end
    if (rst_n === 1'b1 && !held && edges % 16 == 5)
      expected_code = ideal_code(level_applied);
  end

  // strobe slots and codes
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !held) begin
      if (edges % 16 == 2 && !early) begin
        if (valid !== 1'b1)
          fail($sformatf("no VALID after edge %0d from the first conversion", edges));
        else if (code !== expected_code)
          fail($sformatf("CODE %0d, expected %0d", code, expected_code));
        codes_checked++;
        if (edges == 18)
          first_codes_checked++;
        if (wake_clock == WAKE_CLOCKS)
          wake_codes_checked++;
      end else if (valid !== 1'b0) begin
        fail($sformatf("VALID %b after edge %0d from the first conversion", valid, edges));
      end
    end
  end

  // wake-up rule, kept apart from the state model
  // The end of sampling of the conversion that a strobe carries is the last fall of SAMPLE.
  integer sampled_on = -1;
  always @(negedge dut.core.SAMPLE)
    sampled_on = wake_clock;

  always @(posedge clk) begin
    #1;
    if (valid === 1'b1 && (wake_clock < WAKE_CLOCKS || sampled_on < TIMER_END))
      fail($sformatf("VALID on clock %0d of the wake-up, sampled on clock %0d", wake_clock,
                     sampled_on));
  end

  // outputs in reset, in power-down and after release
  task automatic check_outputs();
    integer unknown;
    if (!reset_seen)
      return;
    output_samples++;
    unknown = count_unknown(outputs);
    if (unknown > 0)
      fail($sformatf("%0d unknown output bits: %b", unknown, outputs));
    unknown_outputs += unknown;
    if (assist !== assist_expected)
      fail($sformatf("ASSIST %b, expected %b", assist, assist_expected));
    if (rst_n === 1'b0 || held) begin
      held_samples++;
      if (converting !== '0)
        fail($sformatf("outputs in %s: %b", held ? "power-down" : "reset", outputs));
      if (code !== code_held)
        fail($sformatf("CODE %0d in %s, expected %0d", code, held ? "power-down" : "reset",
                       code_held));
    end
  endtask

  always @(clk)
    #1 check_outputs();

  // reset test
  // Assertion and release fall at least 2 ns from a rising edge, to keep the simulator free of
  // a race between the asynchronous reset and the clock.
  task automatic reset_at_random(input integer holdoff);
    repeat (holdoff) @(posedge clk);
    #(2.0 + 27.0 * uniform());
    rst_n = 1'b0;
    resets_asserted++;
    repeat (1 + natural(3)) @(posedge clk);
    #(2.0 + 27.0 * uniform());
    rst_n = 1'b1;
  endtask

  // power-down tests
  // Rising edges from the first after the release to the one that raises VALID, and to the
  // one that lowers ASSIST. The release must lie at least 2 ns from a rising edge.
  task automatic wake_count();
    integer clocks;
    integer assist_clocks;
    @(posedge clk);
    clocks = 0;
    assist_clocks = -1;
    while (valid !== 1'b1 && clocks <= 2 * WAKE_CLOCKS) begin
      @(posedge clk);
      clocks++;
      #1;
      if (assist !== 1'b1 && assist_clocks < 0)
        assist_clocks = clocks;
    end
    if (clocks != WAKE_CLOCKS)
      fail($sformatf("first VALID %0d clocks after the first edge that follows the release, expected %0d",
                     clocks, WAKE_CLOCKS));
    if (assist_clocks != dut.core.ASSIST_CLOCKS)
      fail($sformatf("ASSIST high for %0d clocks after the first edge, expected %0d",
                     assist_clocks, dut.core.ASSIST_CLOCKS));
    wake_counts++;
    assist_counts++;

    // the strobe slot is checked on the falling edge
    @(negedge clk);
    #1;
  endtask

  // PD rises at a random phase, with the clock stopped low or high in every fifth case, and
  // every fourth release is cut short by the next power-down during the wake-up.
  task automatic power_down_at_random(input integer index);
    integer conversions_before;
    integer level;
    repeat (natural(40)) @(posedge clk);
    #(2.0 + 27.0 * uniform());
    if (held || wake_clock < WAKE_CLOCKS)
      power_downs_waking++;
    else if (edges >= 1 && (edges - 1) % 16 >= 4)
      power_downs_mid_conversion++;
    if (index % 5 == 4) begin
      level = natural(2);
      if (level) @(posedge clk); else @(negedge clk);
      #1 clock_running = 1'b0;
      #(10.0 + 100.0 * uniform());
      power_downs_stopped++;
    end
    conversions_before = next_level;
    pd = 1'b1;
    power_downs_asserted++;
    if (!clock_running) begin
      #(10.0 + 100.0 * uniform());
      clock_running = 1'b1;
    end
    repeat (1 + natural(20)) @(posedge clk);
    #(2.0 + 27.0 * uniform());
    if (next_level != conversions_before)
      fail("a conversion started in power-down");
    pd = 1'b0;
    if (index % 4 == 3)
      repeat (natural(WAKE_CLOCKS - 45)) @(posedge clk);
    else
      wake_count();
  endtask

  // reset during the wake-up
  // A power-down, then a reset pulse that falls and rises after the given wake-up clocks, where
  // -1 places an edge in the power-down before the release. The first VALID must come from the
  // first conversion that ends sampling on TIMER_END or later, and not from the first after the
  // reset, and the strobes then go on every 16 clocks.
  task automatic after_clock(input integer clock, input real delay);
    do begin
      @(posedge clk);
      #1;
    end while (wake_clock < clock);
    #(delay - 1.0);
  endtask

  function automatic integer first_strobe_after(input integer released);
    integer strobe;
    strobe = (released + 1 < 2 ? 2 : released + 1) + 17;
    while (strobe - 13 < TIMER_END)
      strobe += 16;
    return strobe;
  endfunction

  task automatic wake_with_reset(input integer fall, input integer rise);
    integer valid_clock;
    integer assist_clock;
    integer expected;
    repeat (3 + natural(20)) @(posedge clk);
    #(2.0 + 27.0 * uniform());
    pd = 1'b1;
    power_downs_asserted++;
    if (fall < 0) begin
      @(posedge clk);
      #(2.0 + 27.0 * uniform());
      rst_n = 1'b0;
    end
    if (rise < 0) begin
      @(posedge clk);
      #(2.0 + 27.0 * uniform());
      rst_n = 1'b1;
    end
    repeat (2) @(negedge clk);
    #(2.0 + 10.0 * uniform());
    pd = 1'b0;

    valid_clock = -1;
    assist_clock = -1;
    fork
      if (rise >= 0 && rise == fall) begin
        after_clock(fall, 3.0);
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
      end else begin
        if (fall >= 0) begin
          after_clock(fall, 2.0 + 27.0 * uniform());
          rst_n = 1'b0;
        end
        if (rise >= 0) begin
          after_clock(rise, 2.0 + 27.0 * uniform());
          rst_n = 1'b1;
        end
      end
      while (valid_clock < 0 && wake_clock < 4 * WAKE_CLOCKS) begin
        @(posedge clk);
        #1;
        if (assist !== 1'b1 && assist_clock < 0)
          assist_clock = wake_clock;
        if (valid === 1'b1)
          valid_clock = wake_clock;
      end
    join
    resets_asserted++;

    expected = first_strobe_after(rise);
    if (valid_clock != expected || valid_clock < WAKE_CLOCKS)
      fail($sformatf("reset from clock %0d to %0d of the wake-up: first VALID on clock %0d, expected %0d",
                     fall, rise, valid_clock, expected));
    if (assist_clock != dut.core.ASSIST_CLOCKS)
      fail($sformatf("reset from clock %0d to %0d of the wake-up: ASSIST fell on clock %0d",
                     fall, rise, assist_clock));
    repeat (16) @(posedge clk);
    #1;
    if (valid !== 1'b1)
      fail($sformatf("reset from clock %0d to %0d of the wake-up: no VALID 16 clocks after the first",
                     fall, rise));
    wake_resets_checked++;

    // the strobe slot is checked on the falling edge
    @(negedge clk);
    #1;
  endtask

  initial begin
    integer random_checked;
    integer reset_checked;
    integer wake_checked;
    integer fall;

    // release with RST_N held low, then a plain reset once the wake-up is over
    repeat (3) @(negedge clk);
    #5 pd = 1'b0;
    wait (wake_clock == WAKE_CLOCKS);
    @(negedge clk);
    #5 rst_n = 1'b1;
    while (codes_checked < levels.size())
      @(negedge clk);
    random_checked = codes_checked;

    for (int i = 0; i < RESETS; i++)
      reset_at_random(i % 4 == 3 ? 2 + natural(16) : 19 + natural(50));
    repeat (40) @(posedge clk);
    reset_checked = codes_checked;

    // power-down during reset, and reset released in power-down
    for (int i = 0; i < 4; i++) begin
      repeat (20 + natural(30)) @(posedge clk);
      #(2.0 + 27.0 * uniform());
      if (i % 2) pd = 1'b1; else rst_n = 1'b0;
      #(2.0 + 10.0 * uniform());
      if (i % 2) rst_n = 1'b0; else pd = 1'b1;
      power_downs_asserted++;
      power_downs_in_reset++;
      repeat (1 + natural(3)) @(posedge clk);
      #(2.0 + 27.0 * uniform());
      rst_n = 1'b1;
      repeat (5 + natural(20)) @(posedge clk);
      #(2.0 + 27.0 * uniform());
      pd = 1'b0;
      wake_count();
    end

    for (int i = 0; i < POWER_DOWNS; i++)
      power_down_at_random(i);
    repeat (40) @(posedge clk);
    wake_checked = codes_checked;

    // resets before, across and after the release, just after the strobe slots of the wake-up,
    // and at random clocks of it
    wake_with_reset(-1, -1);
    wake_with_reset(-1, 0);
    wake_with_reset(-1, 2);
    wake_with_reset(-1, TIMER_END - 6);
    wake_with_reset(-1, TIMER_END - 5);
    wake_with_reset(-1, WAKE_CLOCKS + 4);
    wake_with_reset(0, 1);
    for (int slot = 3; slot < WAKE_CLOCKS; slot += 16)
      wake_with_reset(slot, slot);
    for (int i = 0; i < WAKE_RESETS; i++) begin
      fall = natural(WAKE_CLOCKS + 1) - 1;
      wake_with_reset(fall, fall + natural(24));
    end
    repeat (40) @(posedge clk);
    #1;

    if (power_downs_mid_conversion < POWER_DOWNS / 3)
      fail($sformatf("only %0d power-downs in mid-conversion", power_downs_mid_conversion));
    if (power_downs_stopped == 0 || power_downs_waking == 0 || wake_codes_checked < POWER_DOWNS / 2)
      fail("too few power-downs with CLK stopped or during wake-up, or first codes after wake-up");

    if (dut.core.WAKE_CLOCKS != WAKE_CLOCKS)
      fail($sformatf("the logic states %0d wake-up clocks, the bench %0d", dut.core.WAKE_CLOCKS,
                     WAKE_CLOCKS));

    $display("conversions checked: %0d edge cases, %0d random, %0d around resets, %0d around power-downs, %0d around resets in the wake-up",
             edge_cases, random_checked - edge_cases, reset_checked - random_checked,
             wake_checked - reset_checked, codes_checked - wake_checked);
    $display("resets: %0d asserted, %0d in mid-conversion, %0d during the wake-up, %0d first codes checked after release",
             resets_asserted, resets_mid_conversion, wake_resets_checked, first_codes_checked);
    $display("power-downs: %0d asserted, %0d in mid-conversion, %0d during wake-up, %0d with CLK stopped, %0d in reset",
             power_downs_asserted, power_downs_mid_conversion, power_downs_waking,
             power_downs_stopped, power_downs_in_reset);
    $display("wake-up: %0d counts of %0d clocks (%.3f us at 32 MHz), %0d first codes checked, ASSIST %0d clocks in %0d counts",
             wake_counts, WAKE_CLOCKS, WAKE_CLOCKS * PERIOD / 1000.0, wake_codes_checked,
             dut.core.ASSIST_CLOCKS, assist_counts);
    $display("output samples: %0d, %0d in reset or power-down", output_samples, held_samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
