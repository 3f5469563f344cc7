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
  localparam int WAKE_CLOCKS = 83;

  // ASSIST stays high for this many clocks after the same first edge (at least 2)
  localparam int ASSIST_CLOCKS = 32;

  // strobe slots to skip, one in cycle 1 of every conversion
  // The slot of the first conversion has no result yet.
  localparam int RESET_SLOTS = 1;
  localparam int WAKE_SLOTS = (WAKE_CLOCKS - 3) / 16;

  logic        power_down_meta;
  logic        asleep;
  logic        hold_n;
  logic        sync_clear_n;
  logic        count_clear_n;
  logic        gated_clock;
  logic        comparator_clock;
  logic [3:0]  cycle;
  logic [3:0]  cycle_next;
  logic        window;
  logic        slot;
  logic [12:1] decision;
  logic [9:0]  weighted;

  logic [$clog2(WAKE_SLOTS + 1) - 1:0] skip;
  logic [$clog2(ASSIST_CLOCKS) - 1:0]  assist_left;

  // release synchroniser
  // PD sets both flops at once, and RST_N clears them only while PD is low,
  // so a reset never ends a power-down. Their clock is never gated. Set and
  // clear are never active together here or in the counts below, so Icarus
  // and the kit's set-and-reset flops agree on every order of events.
  always_ff @(posedge CLK or posedge PD or negedge sync_clear_n)
    if (PD) begin
      power_down_meta <= 1'b1;
      asleep          <= 1'b1;
    end else if (!sync_clear_n) begin
      power_down_meta <= 1'b0;
      asleep          <= 1'b0;
    end else begin
      power_down_meta <= 1'b0;
      asleep          <= power_down_meta;
    end

  assign sync_clear_n = RST_N | PD;
  assign count_clear_n = RST_N | asleep;
  assign hold_n = RST_N & ~asleep;

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (~asleep),
    .GCLK (gated_clock)
  );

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

  // weighted sum
  assign weighted = (decision[1]  ? 10'd384 : 10'd0)
                  + (decision[2]  ? 10'd256 : 10'd0)
                  + (decision[3]  ? 10'd128 : 10'd0)
                  + (decision[4]  ? 10'd96  : 10'd0)
                  + (decision[5]  ? 10'd64  : 10'd0)
                  + (decision[6]  ? 10'd32  : 10'd0)
                  + (decision[7]  ? 10'd32  : 10'd0)
                  + (decision[8]  ? 10'd16  : 10'd0)
                  + (decision[9]  ? 10'd8   : 10'd0)
                  + (decision[10] ? 10'd4   : 10'd0)
                  + (decision[11] ? 10'd2   : 10'd0)
                  + (decision[12] ? 10'd1   : 10'd0);

  assign slot = cycle_next == 4'd1;

  // skipped strobes
  // Power-down loads the longer count and holds it through a reset, which
  // loads the shorter one only while the logic is awake.
  always_ff @(posedge gated_clock or posedge asleep or negedge count_clear_n)
    if (asleep)
      skip <= WAKE_SLOTS;
    else if (!count_clear_n)
      skip <= RESET_SLOTS;
    else if (slot && skip != 0)
      skip <= skip - 1'b1;

  // strobe
  always_ff @(posedge gated_clock or negedge hold_n)
    if (!hold_n)
      VALID <= 1'b0;
    else
      VALID <= slot && skip == 0;

  // code output, kept through power-down
  always_ff @(posedge gated_clock or negedge RST_N)
    if (!RST_N)
      CODE <= '0;
    else if (slot && skip == 0)
      CODE <= weighted;

  // reference wake assist
  // The count runs from the first gated edge, two clocks after the first edge
  // that follows the release, and ASSIST falls as it reaches zero, which is
  // ASSIST_CLOCKS clocks after that first edge.
  always_ff @(posedge gated_clock or posedge asleep or negedge count_clear_n)
    if (asleep) begin
      assist_left <= ASSIST_CLOCKS - 1;
      ASSIST      <= 1'b1;
    end else if (!count_clear_n) begin
      assist_left <= '0;
      ASSIST      <= 1'b0;
    end else if (assist_left != 0) begin
      assist_left <= assist_left - 1'b1;
      ASSIST      <= assist_left != 1;
    end

endmodule
