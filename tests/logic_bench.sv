`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 31.25;
  localparam int  RANDOM_CONVERSIONS = 600;
  localparam int  RESETS = 32;
  localparam int  REPORTED = 20;

  // A common mode of 0.875 V instead of 0.9 V keeps both inputs exact binary fractions, so an
  // input placed on a threshold reaches the comparator without rounding.
  localparam real COMMON_MODE = 0.875;

  real        vinp;
  real        vinn;
  logic       clk;
  logic       rst_n;
  wire  [9:0] code;
  wire        valid;

  adc_model dut (
    .VINP  (vinp),
    .VINN  (vinn),
    .CLK   (clk),
    .RST_N (rst_n),
    .CODE  (code),
    .VALID (valid)
  );

  wire [34:0] outputs = {dut.core.SAMPLE, dut.core.CLKC, dut.core.DNP, dut.core.DNN, code, valid};

  real    lsb;
  integer seed = 20240;
  real    levels [$];
  integer edge_cases;
  integer next_level = 0;
  real    level_applied = 0.0;
  integer expected_code = -1;
  logic   reset_seen = 1'b0;
  integer edges = 0;

  integer failures = 0;
  integer unknown_outputs = 0;
  integer codes_checked = 0;
  integer first_codes_checked = 0;
  integer resets_asserted = 0;
  integer resets_mid_conversion = 0;
  integer output_samples = 0;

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

  function automatic integer count_unknown(input logic [34:0] bits);
    count_unknown = 0;
    for (int i = 0; i < 35; i++)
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
    static real extremes [14] = '{0.0, 511.0, 511.5, 512.0, 512.5, 520.0, 1024.0,
                                -510.5, -511.0, -511.5, -512.0, -512.5, -520.0, -1024.0};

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

  // clock and power-up reset
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = !clk;
  end

  initial begin
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
    #1 rst_n = 1'b0;
  end

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    if (edges >= 1 && (edges - 1) % 16 >= 4)
      resets_mid_conversion++;
    #1 check_outputs();
  end

  always @(posedge rst_n)
    #1 check_outputs();

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      edges <= 0;
    else
      edges <= edges + 1;

  // Conversion k after release tracks from edge 16 k + 1 and samples on edge 16 k + 5; its code
  // is strobed on edge 16 k + 18.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && edges % 16 == 1) begin
      if (next_level < levels.size())
        level_applied = levels[next_level];
      else
        level_applied = (2.0 * uniform() - 1.0) * 530.0;
      next_level++;
      vinp = COMMON_MODE + 0.5 * level_applied * lsb;
      vinn = COMMON_MODE - 0.5 * level_applied * lsb;
    end
    if (rst_n === 1'b1 && edges % 16 == 5)
      expected_code = ideal_code(level_applied);
  end

  // strobe slots and codes
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (edges >= 18 && edges % 16 == 2) begin
        if (valid !== 1'b1)
          fail($sformatf("no VALID after edge %0d from release", edges));
        else if (code !== expected_code)
          fail($sformatf("CODE %0d, expected %0d", code, expected_code));
        codes_checked++;
        if (edges == 18)
          first_codes_checked++;
      end else if (valid !== 1'b0) begin
        fail($sformatf("VALID %b after edge %0d from release", valid, edges));
      end
    end
  end

  // outputs in reset and after release
  task automatic check_outputs();
    integer unknown;
    if (!reset_seen)
      return;
    output_samples++;
    unknown = count_unknown(outputs);
    if (unknown > 0)
      fail($sformatf("%0d unknown output bits: %b", unknown, outputs));
    unknown_outputs += unknown;
    if (rst_n === 1'b0 && outputs !== '0)
      fail($sformatf("outputs in reset: %b", outputs));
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

  initial begin
    integer random_checked;

    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;
    while (codes_checked < levels.size())
      @(negedge clk);
    random_checked = codes_checked;

    for (int i = 0; i < RESETS; i++)
      reset_at_random(i % 4 == 3 ? 2 + natural(16) : 19 + natural(50));
    repeat (40) @(posedge clk);
    #1;

    $display("conversions checked: %0d edge cases, %0d random, %0d around resets",
             edge_cases, random_checked - edge_cases, codes_checked - random_checked);
    $display("resets: %0d asserted, %0d in mid-conversion, %0d first codes checked after release",
             resets_asserted, resets_mid_conversion, first_codes_checked);
    $display("output samples: %0d", output_samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
