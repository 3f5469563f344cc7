`timescale 1ns/1ps

module sar_logic_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int  CONVERSIONS = 12;
  localparam int  POWER_DOWNS = 40;
  localparam int  WAKE_RESETS = 40;

  // Wake-up clocks are counted from the first rising edge after PD falls,
  // which is clock 0. The first VALID after a plain release comes on clock
  // WAKE_CLOCKS, and only conversions that end sampling on clock TIMER_END or
  // later may be strobed.
  localparam int  WAKE_CLOCKS = 51;
  localparam int  WAKE_LIMIT = 95;
  localparam int  TIMER_END = WAKE_CLOCKS - 13;

  logic        clk = 1'b0;
  logic        clock_running = 1'b1;
  logic        rst_n;
  logic        pd;
  logic        cmp_p = 1'b0;
  logic        cmp_n = 1'b1;
  wire         sample;
  wire         clkc;
  wire         assist;
  wire  [10:0] dnp;
  wire  [10:0] dnn;
  wire  [9:0]  code;
  wire         valid;

  sar_logic dut (
    .CLK(clk), .RST_N(rst_n), .PD(pd), .CMP_P(cmp_p), .CMP_N(cmp_n),
    .SAMPLE(sample), .CLKC(clkc), .ASSIST(assist), .DNP(dnp), .DNN(dnn),
    .CODE(code), .VALID(valid)
  );

  always #HALF_PERIOD
    if (clock_running)
      clk = ~clk;

  // decision patterns, d1 leftmost
  logic [1:12] pattern [CONVERSIONS];
  initial begin
    pattern[0]  = 12'b1100_1001_0000;  // 720
    pattern[1]  = 12'b1010_0000_0000;  // 512
    pattern[2]  = 12'b0110_1011_1111;  // 511
    pattern[3]  = 12'b1111_1111_1111;  // 1023
    pattern[4]  = 12'b0000_0000_0000;  // 0
    pattern[5]  = 12'b1001_0110_1101;  // interrupted by reset
    pattern[6]  = 12'b1100_1001_0000;
    pattern[7]  = 12'b1010_0000_0000;
    pattern[8]  = 12'b0101_1010_0101;
    pattern[9]  = 12'b1111_1111_1110;  // 1022
    pattern[10] = 12'b1100_1001_0000;
    pattern[11] = 12'b0000_0000_0001;  // 1
  end

  function automatic int code_of(logic [1:12] d);
    int weight [1:12] = '{384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2, 1};
    code_of = 0;
    for (int j = 1; j <= 12; j++)
      if (d[j]) code_of += weight[j];
  endfunction

  function automatic logic [1:12] pattern_of(int conversion);
    return pattern[conversion % CONVERSIONS];
  endfunction

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // comparator model
  // The comparator latch holds its decision from the CLKC rising edge until
  // the next one, as the SR latch does.
  int conversion = -1;
  int comparison = 0;
  always @(posedge sample) begin
    conversion++;
    comparison = 0;
  end
  always @(posedge clkc) begin
    logic [1:12] decisions;
    comparison++;
    decisions = pattern_of(conversion);
    if (conversion >= 0 && comparison <= 12) begin
      cmp_p <= decisions[comparison];
      cmp_n <= ~decisions[comparison];
    end
  end

  // expected state
  // wake_clock counts rising edges from the first after PD falls (clock 0),
  // whatever RST_N does. The synchroniser holds the logic until clock 1 and
  // the gate stays shut until the falling edge after it. edges counts rising
  // edges from the one that starts the first conversion after a reset or a
  // release, cycle = (edges - 1) mod 16. A conversion that ends sampling
  // before TIMER_END is never strobed, nor is the first slot after a reset or
  // a release.
  int         wake_clock = -1;
  int         edges = 0;
  bit         held = 1'b0;
  bit         gate_shut = 1'b0;
  bit         assist_expected = 1'b0;
  bit         early = 1'b1;
  logic [9:0] code_held = '0;

  always @(posedge pd) begin
    held = 1'b1;
    gate_shut = 1'b1;
    edges = 0;
    early = 1'b1;
    assist_expected = 1'b1;
    wake_clock = -1;
    code_held = rst_n === 1'b1 ? code : '0;
  end

  always @(negedge rst_n) begin
    code_held = '0;
    edges = 0;
    early = 1'b1;
  end

  always @(posedge clk)
    if (pd === 1'b0) begin
      wake_clock++;
      if (assist_expected && wake_clock == dut.ASSIST_CLOCKS)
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

  // monitors
  int unknown_errors = 0;
  int reset_errors = 0;
  int held_errors = 0;
  int code_hold_errors = 0;
  int assist_errors = 0;
  int gated_edge_errors = 0;
  int dn_errors = 0;
  int sample_errors = 0;
  int clkc_errors = 0;
  int clkc_pulses = 0;
  int clkc_count_errors = 0;
  int valid_errors = 0;
  int wake_errors = 0;
  int valid_strobes = 0;
  int code_errors = 0;
  int samples = 0;
  int held_samples = 0;

  wire [35:0] outputs = {sample, clkc, assist, dnp, dnn, code, valid};

  task automatic note(inout int count, input string what);
    if (count < 5)
      $display("error at %t: %s", $realtime, what);
    count++;
  endtask

  always @(posedge clkc)
    clkc_pulses++;

  // A stuck sequence ends the run instead of hanging it.
  int clock_count = 0;
  always @(posedge clk)
    if (++clock_count > 40000)
      $fatal(1, "sar_logic testbench still running after %0d clocks", clock_count);

  // Every flop but the synchroniser is clocked from dut.gated_clock, so its
  // rising edges are watched in place of each flop's clock pin.
  always @(posedge dut.gated_clock)
    if (gate_shut)
      note(gated_edge_errors, "gated clock edge in power-down");

  task automatic check_state();
    int cycle;
    int decided;
    logic [10:0] expected_p;
    logic [10:0] expected_n;
    logic [1:12] decisions;

    if ($isunknown(rst_n) || $isunknown(pd))
      return;
    samples++;
    if ($isunknown(outputs))
      note(unknown_errors, $sformatf("outputs %b", outputs));
    if (assist !== assist_expected)
      note(assist_errors, $sformatf("ASSIST %b, expected %b", assist, assist_expected));

    if (held || !rst_n) begin
      held_samples++;
      if ((sample || clkc || dnp || dnn || valid) && held)
        note(held_errors, "output not in the power-down state");
      else if (sample || clkc || dnp || dnn || valid)
        note(reset_errors, "output not in the reset state");
      if (code !== code_held)
        note(code_hold_errors, $sformatf("CODE %0d, expected %0d held", code, code_held));
    end else if (edges == 0) begin
      if (sample || clkc || dnp || dnn || valid)
        note(reset_errors, "output active before the first edge");
    end else begin
      cycle = (edges - 1) % 16;
      decided = cycle >= 5 ? cycle - 4 : 0;
      expected_p = '0;
      expected_n = '0;
      decisions = pattern_of(conversion);
      if (conversion >= 0)
        for (int j = 1; j <= decided; j++) begin
          expected_p[11 - j] = decisions[j];
          expected_n[11 - j] = ~decisions[j];
        end
      if (dnp !== expected_p || dnn !== expected_n)
        note(dn_errors, $sformatf("cycle %0d DNP %b DNN %b", cycle, dnp, dnn));

      if (sample !== (cycle < 4))
        note(sample_errors, $sformatf("SAMPLE %b in cycle %0d", sample, cycle));

      if (clkc !== (!clk && cycle >= 4))
        note(clkc_errors, $sformatf("CLKC %b in cycle %0d", clkc, cycle));

      if (clk) begin
        if (cycle == 0) begin
          if (edges > 1 && clkc_pulses != 12)
            note(clkc_count_errors, $sformatf("%0d CLKC pulses", clkc_pulses));
          clkc_pulses = 0;
        end
        if (valid !== (cycle == 1 && !early))
          note(valid_errors, $sformatf("VALID %b after edge %0d, clock %0d of the wake-up",
                                       valid, edges, wake_clock));
      end
    end
  endtask

  always @(clk) #1 check_state();
  always @(pd) #1 check_state();
  always @(rst_n) #1 check_state();

  // wake-up rule, kept apart from the state model
  // The end of sampling of the conversion that a strobe carries is the last
  // fall of SAMPLE before it.
  int sampled_on = -1;
  always @(negedge sample)
    sampled_on = wake_clock;

  always @(posedge clk) begin
    #1;
    if (valid === 1'b1 && (wake_clock < WAKE_CLOCKS || sampled_on < TIMER_END))
      note(wake_errors, $sformatf("VALID on clock %0d of the wake-up, sampled on clock %0d",
                                  wake_clock, sampled_on));
  end

  // strobed codes
  always @(posedge clk) begin
    #1;
    if (rst_n && valid) begin
      valid_strobes++;
      if (code !== code_of(pattern_of(conversion - 1)))
        note(code_errors, $sformatf("CODE %0d, expected %0d", code,
                                    code_of(pattern_of(conversion - 1))));
    end
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic next_strobe();
    int waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (valid !== 1'b1 && waited < 4 * WAKE_CLOCKS);
  endtask

  task automatic expect_code(input int value, input string what);
    next_strobe();
    check(code === value, $sformatf("%s: CODE %0d, expected %0d", what, code, value));
  endtask

  // Clocks from the first rising edge after PD falls to the edge that raises
  // VALID, with the conversion whose code it strobes. PD must be low.
  task automatic wake_count(output int clocks, output int strobed);
    @(posedge clk);
    clocks = 0;
    while (valid !== 1'b1 && clocks < 4 * WAKE_CLOCKS) begin
      @(posedge clk);
      clocks++;
      #1;
    end
    strobed = conversion - 1;
  endtask

  // rising edges from the first after PD falls to the fall of ASSIST
  task automatic assist_count(output int clocks);
    @(posedge clk);
    clocks = 0;
    while (assist === 1'b1 && clocks < 4 * WAKE_CLOCKS) begin
      @(posedge clk);
      clocks++;
      #1;
    end
  endtask

  // asynchronous changes land at least 2 ns from a rising edge
  int seed = 4093;

  function automatic int natural(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic at_random_phase();
    @(posedge clk);
    #(2 + natural(27));
  endtask

  // until the given time after the rising edge of a wake-up clock
  task automatic after_clock(input int clock, input int delay);
    do begin
      @(posedge clk);
      #1;
    end while (wake_clock < clock);
    #(delay - 1);
  endtask

  // first VALID after a reset released after the given wake-up clock, from
  // the first conversion that ends sampling on TIMER_END or later
  function automatic int first_strobe_after(input int released);
    int start;
    int strobe;
    start = released + 1 < 2 ? 2 : released + 1;
    strobe = start + 17;
    while (strobe - 13 < TIMER_END)
      strobe += 16;
    return strobe;
  endfunction

  // a power-down, then a reset pulse that falls and rises after the given
  // wake-up clocks (-1 places an edge in the power-down before the release)
  int wake_resets_checked = 0;
  int across_releases [9] = '{0, 1, 2, 3, 20, TIMER_END - 6, TIMER_END - 5, WAKE_CLOCKS - 1,
                              WAKE_CLOCKS + 8};
  task automatic wake_with_reset(input int fall, input int rise, input string what);
    int valid_clock;
    int assist_clock;
    int expected;

    wait_edges(3 + natural(20));
    #(1 + natural(28)) pd = 1'b1;
    if (fall < 0) begin
      at_random_phase();
      rst_n = 1'b0;
    end
    if (rise < 0) begin
      at_random_phase();
      rst_n = 1'b1;
    end
    repeat (2) @(negedge clk);
    #(2 + natural(12)) pd = 1'b0;

    valid_clock = -1;
    assist_clock = -1;
    fork
      begin
        if (rise >= 0 && rise == fall) begin
          after_clock(fall, 3);
          rst_n = 1'b0;
          #10 rst_n = 1'b1;
        end else begin
          if (fall >= 0) begin
            after_clock(fall, 2 + natural(28));
            rst_n = 1'b0;
          end
          if (rise >= 0) begin
            after_clock(rise, 2 + natural(28));
            rst_n = 1'b1;
          end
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

    expected = first_strobe_after(rise);
    check(valid_clock == expected && valid_clock >= WAKE_CLOCKS,
          $sformatf("%s: first VALID on clock %0d, expected %0d", what, valid_clock, expected));
    check(assist_clock == dut.ASSIST_CLOCKS,
          $sformatf("%s: ASSIST fell on clock %0d", what, assist_clock));
    wait_edges(15);
    check(valid === 1'b0, $sformatf("%s: no VALID between strobes", what));
    wait_edges(1);
    check(valid === 1'b1, $sformatf("%s: next VALID 16 clocks later", what));
    wake_resets_checked++;
  endtask

  int strobes_before;
  int edge_of_valid;
  int clocks;
  int strobed;
  int conversion_before;
  int held_conversion;
  int wakes_checked = 0;
  int mid_conversion = 0;
  int stopped_clock = 0;
  int early_power_downs = 0;

  initial begin
    int fall;
    int rise;

    $timeformat(-9, 3, " ns", 0);

    // power-up in power-down and reset, released with RST_N low across it
    #1;
    pd = 1'b1;
    rst_n = 1'b0;
    #1;
    check(outputs === 36'h200000000, "power-up in power-down and reset: only ASSIST high");
    repeat (3) @(negedge clk);
    #5 pd = 1'b0;
    assist_count(clocks);
    check(clocks == dut.ASSIST_CLOCKS,
          $sformatf("ASSIST high for %0d clocks after the first edge in reset", clocks));
    wait (wake_clock == WAKE_CLOCKS + 5);
    @(negedge clk);
    #5 rst_n = 1'b1;

    // first conversion after reset
    next_strobe();
    check(edges == 18, $sformatf("first VALID after edge %0d, expected 18", edges));
    check(code === 720, $sformatf("decisions 1,1,0,0,1,0,0,1,0,0,0,0: CODE %0d", code));
    edge_of_valid = edges;
    wait_edges(1);
    check(!valid, "VALID one clock wide");

    // mid-scale and both ends
    expect_code(512, "mid-scale 1,0,1,0,0,0,0,0,0,0,0,0");
    check(edges - edge_of_valid == 16, $sformatf("VALID period %0d", edges - edge_of_valid));
    expect_code(511, "mid-scale 0,1,1,0,1,0,1,1,1,1,1,1");
    expect_code(1023, "all ones");
    expect_code(0, "all zeros");

    // reset in cycle 9 of the sixth conversion, during the low half
    wait (conversion == 5);
    wait_edges(9);
    @(negedge clk);
    #5;
    check(clkc === 1'b1, "CLKC high in the low half before the reset");
    rst_n = 1'b0;
    #1;
    check(outputs === '0, "reset in mid-conversion clears every output at once");
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b1;

    strobes_before = valid_strobes;
    wait_edges(17);
    check(valid_strobes == strobes_before && code === 0,
          "no code strobed in the conversion after reset");
    wait_edges(1);
    check(valid && code === 720,
          $sformatf("first code after reset on edge 18: VALID %b CODE %0d", valid, code));

    expect_code(512, "mid-scale after reset");
    expect_code(code_of(pattern[8]), "pattern 0,1,0,1,1,0,1,0,0,1,0,1");
    expect_code(1022, "all ones but the last");

    // power-down in cycle 9, during the low half
    wait (conversion % CONVERSIONS == 10);
    wait_edges(9);
    @(negedge clk);
    #5;
    check(clkc === 1'b1 && dnp != 0, "conversion under way before the power-down");
    held_conversion = conversion;
    pd = 1'b1;
    #1;
    check({sample, clkc, dnp, dnn, valid} === '0 && assist === 1'b1
          && code === code_of(pattern_of(held_conversion - 1)),
          "power-down in mid-conversion: outputs held at once, CODE kept, ASSIST high");
    wait_edges(20);
    check(conversion == held_conversion && code === code_of(pattern_of(held_conversion - 1)),
          "no conversion and CODE kept in power-down");
    @(negedge clk);
    #5 pd = 1'b0;
    fork
      wake_count(clocks, strobed);
      begin
        int assist_clocks;
        assist_count(assist_clocks);
        check(assist_clocks == dut.ASSIST_CLOCKS,
              $sformatf("ASSIST high for %0d clocks after the first edge, expected %0d",
                        assist_clocks, dut.ASSIST_CLOCKS));
      end
    join
    check(clocks == WAKE_CLOCKS && dut.WAKE_CLOCKS == WAKE_CLOCKS && clocks <= WAKE_LIMIT,
          $sformatf("first VALID %0d clocks after the first edge, expected %0d as stated", clocks,
                    WAKE_CLOCKS));
    check(strobed == held_conversion + (WAKE_CLOCKS - 3) / 16 && code === code_of(pattern_of(strobed)),
          $sformatf("first code after wake-up from conversion %0d, CODE %0d", strobed, code));
    $display("wake-up: %0d clocks, %.3f us at 32 MHz", clocks, clocks * 2.0 * HALF_PERIOD / 1000.0);

    // power-down during reset, reset released while powered down
    wait_edges(7);
    @(negedge clk);
    #5 rst_n = 1'b0;
    #5 pd = 1'b1;
    #1;
    check(outputs === 36'h200000000, "reset and power-down: only ASSIST high");
    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;
    wait_edges(30);
    check({sample, clkc, dnp, dnn, code, valid} === '0 && assist === 1'b1,
          "power-down kept after reset release");
    @(negedge clk);
    #7 pd = 1'b0;
    wake_count(clocks, strobed);
    check(clocks == WAKE_CLOCKS, $sformatf("wake-up from reset and power-down in %0d clocks", clocks));

    // power-down with the clock stopped low, then high
    for (int level = 0; level < 2; level++) begin
      wait_edges(5 + 16 * level);
      if (level == 0) @(negedge clk); else @(posedge clk);
      #1 clock_running = 1'b0;
      #40 pd = 1'b1;
      #1;
      check({sample, clkc, dnp, dnn, valid} === '0 && assist === 1'b1 && code === code_held,
            $sformatf("power-down with CLK stopped %s: held state without an edge",
                      level ? "high" : "low"));
      #200 clock_running = 1'b1;
      wait_edges(3);
      #3 pd = 1'b0;
      wake_count(clocks, strobed);
      check(clocks == WAKE_CLOCKS,
            $sformatf("wake-up after a stop %s in %0d clocks", level ? "high" : "low", clocks));
      stopped_clock++;
    end

    // power-down at random cycles
    // Every fourth release is cut short by the next power-down during the wake-up.
    for (int i = 0; i < POWER_DOWNS; i++) begin
      repeat (natural(40)) @(posedge clk);
      at_random_phase();
      if (!held && edges > 0 && (edges - 1) % 16 >= 4)
        mid_conversion++;
      conversion_before = conversion;
      pd = 1'b1;
      repeat (1 + natural(12)) @(posedge clk);
      #(2 + natural(27));
      check(conversion == conversion_before, "no conversion started in power-down");
      pd = 1'b0;
      if (i % 4 == 3) begin
        repeat (natural(WAKE_CLOCKS)) @(posedge clk);
        early_power_downs++;
      end else begin
        wake_count(clocks, strobed);
        check(clocks == WAKE_CLOCKS,
              $sformatf("random power-down %0d: wake-up in %0d clocks", i, clocks));
        wakes_checked++;
      end
    end

    // reset held from before the release to a clock of the wake-up
    // A release on clock TIMER_END - 5 or later leaves the first conversion
    // sampled in time, one clock earlier leaves it early.
    foreach (across_releases[i])
      wake_with_reset(-1, across_releases[i], "reset across the release");

    // reset pulses that straddle the release or fall in power-down
    wake_with_reset(-1, -1, "reset pulse in power-down");
    wake_with_reset(0, 0, "10 ns reset after the first edge");
    wake_with_reset(0, 1, "reset from the first to the second edge");
    wake_with_reset(1, 1, "10 ns reset after the second edge");

    // resets just after each strobe slot of the wake-up
    for (int slot = 3; slot < WAKE_CLOCKS; slot += 16)
      wake_with_reset(slot, slot, $sformatf("10 ns reset after the slot on clock %0d", slot));

    // resets at random cycles of the wake-up
    for (int i = 0; i < WAKE_RESETS; i++) begin
      fall = natural(WAKE_CLOCKS + 1) - 1;
      rise = fall + natural(24);
      wake_with_reset(fall, rise, $sformatf("random reset %0d, clocks %0d to %0d", i, fall, rise));
    end
    wait_edges(40);

    check(mid_conversion >= POWER_DOWNS / 2,
          $sformatf("%0d of %0d power-downs in mid-conversion", mid_conversion, POWER_DOWNS));
    $display("power-downs: %0d at random (%0d in mid-conversion, %0d during wake-up), %0d with CLK stopped, %0d wake-ups counted",
             POWER_DOWNS, mid_conversion, early_power_downs, stopped_clock, wakes_checked);
    $display("resets during the wake-up: %0d", wake_resets_checked);

    check(unknown_errors == 0, $sformatf("no X or Z on %0d output samples", samples));
    check(reset_errors == 0, "outputs held in reset");
    check(held_errors == 0, $sformatf("outputs held in power-down on %0d samples", held_samples));
    check(code_hold_errors == 0, "CODE kept in power-down and cleared in reset");
    check(assist_errors == 0, "ASSIST from PD to its count after release, whatever RST_N does");
    check(gated_edge_errors == 0, "no gated clock edge in power-down");
    check(dn_errors == 0, "no DN bit set in reset or before its decision");
    check(sample_errors == 0, "SAMPLE high in cycles 0 to 3 only");
    check(clkc_errors == 0, "CLKC is ~CLK in cycles 4 to 15 and low elsewhere");
    check(clkc_count_errors == 0, "12 CLKC pulses a conversion");
    check(valid_errors == 0, "VALID in cycle 1 only, and never for the first slot or an early conversion");
    check(wake_errors == 0, $sformatf("no VALID before clock %0d of a wake-up or for a conversion sampled before clock %0d",
                                      WAKE_CLOCKS, TIMER_END));
    check(code_errors == 0, $sformatf("every one of %0d strobed codes correct", valid_strobes));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sar_logic testbench failed");
    $finish(0);
  end

endmodule
