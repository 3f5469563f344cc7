`timescale 1ns / 1ps

// plusargs: parameters= (for the model), codes= (output file), samples=, and one of
// cycles= with amplitude= (a coherent sine in volts peak, differential), levels= (a file of
// differential dc inputs in volts, one a conversion), or pins= (a transistor run's pin voltages,
// rows of seconds, vinp and vinn) with clock_ns=, power_up_ns= and release_ns= (that run's
// first rising clock pin crossing, power-down release and reset release), and settling= (strobes
// to skip, 2 by default)
module model_tb;

  localparam real PERIOD = 31.25;
  localparam real PI = 3.14159265358979;
  localparam real INPUT_STEP = 1.0;
  localparam int  WAKE_HOLD = 100;

  real    vinp;
  real    vinn;
  logic   clk;
  logic   rst_n;
  logic   pd;
  logic [9:0] code;
  logic   valid;
  logic   assist;

  string  codes_path;
  string  levels_path;
  integer samples;
  integer cycles;
  real    amplitude;
  real    levels [0:65535];
  integer handle;
  integer strobes;
  integer next_input;
  real    first_sample_ns;
  logic   use_levels;
  logic   use_pins;
  string  pins_path;
  real    clock_ns;
  real    release_ns;
  real    power_up_ns;
  integer settling;
  real    pin_times [$];
  real    pin_p [$];
  real    pin_n [$];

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

  // the sine is continuous in time, with its phase zero at the edge that ends conversion 0's
  // tracking and one period in samples / cycles conversions
  function automatic real sine_at(input real time_ns);
    return amplitude * $sin(2.0 * PI * cycles * (time_ns - first_sample_ns) / (16.0 * PERIOD * samples));
  endfunction

  initial begin
    integer count;
    real value;
    real time_s;
    real positive;
    real negative;

    settling = 2;
    void'($value$plusargs("settling=%d", settling));
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("samples=%d", samples))
      $fatal(1, "model_tb: +codes= and +samples= are needed");
    use_pins = $value$plusargs("pins=%s", pins_path);
    use_levels = $value$plusargs("levels=%s", levels_path);
    if (use_pins) begin
      if (!$value$plusargs("clock_ns=%f", clock_ns) || !$value$plusargs("release_ns=%f", release_ns) ||
          !$value$plusargs("power_up_ns=%f", power_up_ns))
        $fatal(1, "model_tb: +pins= needs +clock_ns=, +power_up_ns= and +release_ns=");
      handle = $fopen(pins_path, "r");
      if (handle == 0)
        $fatal(1, "model_tb: cannot open %s", pins_path);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%f %f %f\n", time_s, positive, negative);
        if (count != 3)
          $fatal(1, "model_tb: unreadable row in %s", pins_path);
        pin_times.push_back(1e9 * time_s);
        pin_p.push_back(positive);
        pin_n.push_back(negative);
      end
      $fclose(handle);
      if (pin_times.size() < 2)
        $fatal(1, "model_tb: %s holds no record", pins_path);
    end else if (use_levels) begin
      handle = $fopen(levels_path, "r");
      if (handle == 0)
        $fatal(1, "model_tb: cannot open %s", levels_path);
      for (int index = 0; index < settling + samples; index++) begin
        count = $fscanf(handle, "%f\n", value);
        if (count != 1)
          $fatal(1, "model_tb: %s holds fewer than %0d levels", levels_path, settling + samples);
        levels[index] = value;
      end
      $fclose(handle);
    end else if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("amplitude=%f", amplitude)) begin
      $fatal(1, "model_tb: +cycles= and +amplitude=, +levels=, or +pins= are needed");
    end
  end

  // power-up, clock and reset
  // The converter comes up powered down, and reset holds the logic until its wake-up timer has
  // run out. With pins= the clock and both releases follow the transistor run, otherwise reset is
  // released in a low half cycle WAKE_HOLD clocks after power-down.
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    pd = 1'b1;
    vinp = 0.9;
    vinn = 0.9;
    #0;
    if (use_pins) begin
      fork
        #(power_up_ns) pd = 1'b0;
        #(release_ns) rst_n = 1'b1;
        begin
          #(clock_ns);
          forever begin
            clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 2.0);
          end
        end
      join_none
      first_sample_ns = 0.0;
    end else begin
      fork
        #1.0 pd = 1'b0;
        #(WAKE_HOLD * PERIOD + PERIOD / 4.0) rst_n = 1'b1;
        forever #(PERIOD / 2.0) clk = !clk;
      join_none
      first_sample_ns = WAKE_HOLD * PERIOD + PERIOD / 2.0 + 4.0 * PERIOD;
    end
  end

  // pins of the transistor run, at its own time points
  initial begin
    #0;
    if (use_pins)
      foreach (pin_times[index]) begin
        if (pin_times[index] > $realtime)
          #(pin_times[index] - $realtime);
        vinp = pin_p[index];
        vinn = pin_n[index];
      end
  end

  // sine, moved every INPUT_STEP ns
  initial begin
    #0;
    if (!use_pins && !use_levels)
      forever begin
        #(INPUT_STEP);
        if (rst_n) begin
          vinp = 0.9 + 0.5 * sine_at($realtime);
          vinn = 0.9 - 0.5 * sine_at($realtime);
        end
      end
  end

  // levels: conversion k's input is applied at the falling edge after sample edge k - 1, so it
  // stands still through the tracking phase and the sample instant of conversion k
  initial next_input = 0;
  always @(negedge clk) begin
    if (use_levels && rst_n && next_input < settling + samples &&
        $realtime >= first_sample_ns + 16.0 * PERIOD * (next_input - 1) + PERIOD / 2.0 - 0.001) begin
      vinp = 0.9 + 0.5 * levels[next_input];
      vinn = 0.9 - 0.5 * levels[next_input];
      next_input = next_input + 1;
    end
  end

  // codes, after the settling conversions
  initial begin
    strobes = 0;
    wait (codes_path.len() > 0);
    handle = $fopen(codes_path, "w");
    if (handle == 0)
      $fatal(1, "model_tb: cannot write %s", codes_path);
  end

  always @(posedge clk) begin
    if (valid === 1'b1) begin
      if ($isunknown(code))
        $fatal(1, "model_tb: unknown code at strobe %0d", strobes);
      if (strobes >= settling)
        $fdisplay(handle, "%0d", code);
      strobes = strobes + 1;
      if (strobes == settling + samples) begin
        $fclose(handle);
        $finish;
      end
    end
  end

endmodule
