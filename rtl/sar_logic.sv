module sar_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        PD,
  input  logic        CMP_P,
  input  logic        CMP_N,
  output logic        SAMPLE,
  output logic        CLKC,
  output logic        ASSIST,
  output logic [10:0] DNP,
  output logic [10:0] DNN,
  output logic [9:0]  CODE,
  output logic        VALID
);

  // Wake-up time in clocks, from the first rising CLK edge after PD falls to
  // the edge that raises VALID. It must be 3 more than a multiple of 16: two
  // synchroniser clocks, then cycle 1 of a conversion.
  localparam int WAKE_CLOCKS = 51;

  // ASSIST stays high for this many clocks after the same first edge
  localparam int ASSIST_CLOCKS = 24;

  // correction weights of decisions 1 to 12
  // make weights fits them to the dac_weights steps at tt. The datasheet names the run.
  localparam logic [12 * 11 - 1:0] WEIGHTS = {11'd384, 11'd256, 11'd128, 11'd96, 11'd64, 11'd32,
                                              11'd32, 11'd16, 11'd8, 11'd4, 11'd2, 11'd1};

  // The wake timer counts from the first gated edge, two clocks after the
  // first edge that follows the release. It reads zero on the edge that ends
  // sampling for the code of the first VALID, 13 clocks before that VALID.
  localparam int TIMER_START = WAKE_CLOCKS - 15;
  localparam int ASSIST_END = TIMER_START + 2 - ASSIST_CLOCKS;

  if (WAKE_CLOCKS % 16 != 3 || WAKE_CLOCKS < 19)
    $error("WAKE_CLOCKS must be 3 more than a multiple of 16, and at least 19");
  if (ASSIST_CLOCKS < 2 || ASSIST_END < 0)
    $error("ASSIST_CLOCKS must lie from 2 to WAKE_CLOCKS - 13");

  logic        power_down_meta;
  logic        asleep;
  logic        hold_n;
  logic        gated_clock;
  logic        comparator_clock;
  logic [3:0]  cycle;
  logic [3:0]  cycle_next;
  logic        window;
  logic        strobe;
  logic        sampled_early;
  logic [12:1] decision;
  logic [10:0] weighted;
  logic [9:0]  corrected;

  logic [$clog2(TIMER_START + 1) - 1:0] wake_left;

  // release synchroniser
  // PD sets both flops at once and RST_N never clears them, because a reset
  // must neither end a power-down nor cut a wake-up short. Their clock is
  // never gated.
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      power_down_meta <= 1'b1;
      asleep          <= 1'b1;
    end else begin
      power_down_meta <= 1'b0;
      asleep          <= power_down_meta;
    end

  assign hold_n = RST_N & ~asleep;

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (~asleep),
    .GCLK (gated_clock)
  );

  // wake timer and reference assist
  // Only power-down loads them, and they count on the gated clock whatever
  // RST_N does. Until PD has been high once they are undefined, so the
  // converter must power up with PD high.
  always_ff @(posedge gated_clock or posedge asleep)
    if (asleep) begin
      wake_left <= TIMER_START;
      ASSIST    <= 1'b1;
    end else begin
      if (wake_left != 0)
        wake_left <= wake_left - 1'b1;
      ASSIST <= wake_left > ASSIST_END;
    end

  assign cycle_next = cycle + 4'd1;

  // cycle count
  // Reset and power-down leave the count at 15, so the first gated edge
  // starts cycle 0.
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n)
      cycle <= 4'd15;
    else
      cycle <= cycle_next;

  // sampling and comparison window
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n) begin
      SAMPLE <= 1'b0;
      window <= 1'b0;
    end else begin
      SAMPLE <= cycle_next < 4'd4;
      window <= cycle_next >= 4'd4;
    end

  // comparator clock
  // The kit's clock gate latches the window while CLK is high, so CLKC is ~CLK
  // in cycles 4 to 15 whatever the skew between the window flop and the gate.
  // The AND with the window only takes CLKC low at once in reset and
  // power-down. It cannot glitch, because the latched window is still low
  // whenever the window rises.
  sky130_fd_sc_hd__dlclkp_1 comparator_gate (
    .CLK  (~CLK),
    .GATE (window),
    .GCLK (comparator_clock)
  );

  assign CLKC = comparator_clock & window;

  // decision capture and switch drivers
  // Each switch is driven by a flop of its own (equal to done_j and d_j).
  // Both terms change on the same edge, and a gate between them could pulse a
  // plate group.
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n) begin
      decision <= '0;
      DNP      <= '0;
      DNN      <= '0;
    end else if (cycle_next == 4'd0) begin
      decision[12] <= CMP_P;
      DNP          <= '0;
      DNN          <= '0;
    end else begin
      for (int j = 1; j <= 11; j++)
        if (cycle_next == 4'(4 + j)) begin
          decision[j] <= CMP_P;
          DNP[11 - j] <= CMP_P;
          DNN[11 - j] <= ~CMP_P;
        end
    end

  // corrected code
  // The weights sum to 1023, so the sum is the code.
  always_comb begin
    weighted = '0;
    for (int j = 1; j <= 12; j++)
      if (decision[j])
        weighted += WEIGHTS[11 * (12 - j) +: 11];
  end

  assign corrected = 10'(weighted);

  // early sampling flag
  // It is set on the edge that ends sampling while the wake timer runs, and
  // in reset and power-down, which also drops the first slot after either
  // because no conversion has yet sampled.
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n)
      sampled_early <= 1'b1;
    else if (cycle_next == 4'd4)
      sampled_early <= wake_left != 0;

  assign strobe = cycle_next == 4'd1 && !sampled_early;

  // strobe
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n)
      VALID <= 1'b0;
    else
      VALID <= strobe;

  // code output, kept through power-down
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      CODE <= '0;
    else if (strobe)
      CODE <= corrected;

endmodule
