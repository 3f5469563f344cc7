`timescale 1ns/1ps

module sar_logic_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int  CONVERSIONS = 12;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp_p = 1'b0;
  logic        cmp_n = 1'b1;
  wire         sample;
  wire         clkc;
  wire  [10:0] dnp;
  wire  [10:0] dnn;
  wire  [9:0]  code;
  wire         valid;

  sar_logic dut (
    .CLK(clk), .RST_N(rst_n), .CMP_P(cmp_p), .CMP_N(cmp_n),
    .SAMPLE(sample), .CLKC(clkc), .DNP(dnp), .DNN(dnn),
    .CODE(code), .VALID(valid)
  );

  always #HALF_PERIOD clk = ~clk;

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
    pattern[9]  = 12'b1100_1001_0000;
    pattern[10] = 12'b1100_1001_0000;
    pattern[11] = 12'b1100_1001_0000;
  end

  function automatic int code_of(logic [1:12] d);
    int weight [1:12] = '{384, 256, 128, 96, 64, 32, 32, 16, 8, 4, 2, 1};
    code_of = 0;
    for (int j = 1; j <= 12; j++)
      if (d[j]) code_of += weight[j];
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
    comparison++;
    if (conversion >= 0 && conversion < CONVERSIONS && comparison <= 12) begin
      cmp_p <= pattern[conversion][comparison];
      cmp_n <= ~pattern[conversion][comparison];
    end
  end

  // edge count since release, cycle = (edges - 1) mod 16
  int edges = 0;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // monitors
  int unknown_errors = 0;
  int reset_errors = 0;
  int dn_errors = 0;
  int sample_errors = 0;
  int clkc_errors = 0;
  int clkc_pulses = 0;
  int clkc_count_errors = 0;
  int valid_errors = 0;
  int valid_strobes = 0;
  int code_errors = 0;
  int samples = 0;

  wire [34:0] outputs = {sample, clkc, dnp, dnn, code, valid};

  task automatic note(inout int count, input string what);
    if (count < 5)
      $display("error at %t: %s", $realtime, what);
    count++;
  endtask

  always @(posedge clkc)
    clkc_pulses++;

  always @(clk) begin
    #1;
    if (!$isunknown(rst_n)) begin
      int cycle;
      int decided;
      logic [10:0] expected_p;
      logic [10:0] expected_n;

      samples++;
      if ($isunknown(outputs))
        note(unknown_errors, $sformatf("outputs %b", outputs));

      if (!rst_n) begin
        if (sample || clkc || dnp || dnn || code || valid)
          note(reset_errors, "output not in reset state");
      end else if (edges == 0) begin
        if (sample || clkc || dnp || dnn || valid)
          note(reset_errors, "output active before the first edge");
      end else begin
        cycle = (edges - 1) % 16;
        decided = cycle >= 5 ? cycle - 4 : 0;
        expected_p = '0;
        expected_n = '0;
        if (conversion >= 0 && conversion < CONVERSIONS)
          for (int j = 1; j <= decided; j++) begin
            expected_p[11 - j] = pattern[conversion][j];
            expected_n[11 - j] = ~pattern[conversion][j];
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
          if (valid !== (edges >= 18 && cycle == 1))
            note(valid_errors, $sformatf("VALID %b after edge %0d", valid, edges));
        end
      end
    end
  end

  // strobed codes
  always @(posedge clk) begin
    #1;
    if (rst_n && valid) begin
      valid_strobes++;
      if (code !== code_of(pattern[conversion - 1]))
        note(code_errors, $sformatf("CODE %0d, expected %0d", code,
                                    code_of(pattern[conversion - 1])));
    end
  end

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic expect_code(input int value, input string what);
    @(posedge valid);
    #1;
    check(code === value, $sformatf("%s: CODE %0d, expected %0d", what, code, value));
  endtask

  int strobes_before;
  int edge_of_valid;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #1 rst_n = 1'b0;
    #1;
    check(outputs === '0, "outputs cleared by asynchronous reset");
    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;

    // first conversion after release
    @(posedge valid);
    #1;
    check(edges == 18, $sformatf("first VALID after edge %0d, expected 18", edges));
    check(code === 720, $sformatf("decisions 1,1,0,0,1,0,0,1,0,0,0,0: CODE %0d", code));
    edge_of_valid = edges;
    wait_edges(1);
    check(!valid, "VALID one clock wide");

    // mid-scale and extremes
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
    wait_edges(40);

    check(unknown_errors == 0, $sformatf("no X or Z on %0d output samples", samples));
    check(reset_errors == 0, "outputs held in reset");
    check(dn_errors == 0, "no DN bit set in reset or before its decision");
    check(sample_errors == 0, "SAMPLE high in cycles 0 to 3 only");
    check(clkc_errors == 0, "CLKC is ~CLK in cycles 4 to 15 and low elsewhere");
    check(clkc_count_errors == 0, "12 CLKC pulses a conversion");
    check(valid_errors == 0, "VALID after edges 18 + 16 k only, one clock wide");
    check(code_errors == 0, $sformatf("every one of %0d strobed codes correct", valid_strobes));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sar_logic testbench failed");
    $finish(0);
  end

endmodule
