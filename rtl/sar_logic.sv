module sar_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CMP_P,
  input  logic        CMP_N,
  output logic        SAMPLE,
  output logic        CLKC,
  output logic [10:0] DNP,
  output logic [10:0] DNN,
  output logic [9:0]  CODE,
  output logic        VALID
);

  logic [3:0]  cycle;
  logic [3:0]  cycle_next;
  logic        window;
  logic        armed;
  logic [12:1] decision;
  logic [9:0]  weighted;

  assign cycle_next = cycle + 4'd1;

  // cycle count
  // Reset leaves the count at 15, so the first edge after release starts cycle 0.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      cycle <= 4'd15;
    else
      cycle <= cycle_next;

  // sampling and comparison window
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      SAMPLE <= 1'b0;
      window <= 1'b0;
    end else begin
      SAMPLE <= cycle_next < 4'd4;
      window <= cycle_next >= 4'd4;
    end

  // The window changes only on rising CLK edges, while ~CLK is low, so CLKC
  // is glitch-free as long as the window flop's clock-to-output delay exceeds
  // the delay of the CLK inverter.
  assign CLKC = ~CLK & window;

  // decision capture and switch drivers
  // Each switch is driven by a flop of its own (equal to done_j and d_j).
  // Both terms change on the same edge, and a gate between them could pulse a
  // plate group.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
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

  // code output
  // The strobe waits for a conversion that began after reset. Cycle 1 of the
  // first conversion would otherwise load a cleared or half-finished result.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      armed <= 1'b0;
      CODE  <= '0;
      VALID <= 1'b0;
    end else begin
      if (cycle_next == 4'd4)
        armed <= 1'b1;
      VALID <= armed && cycle_next == 4'd1;
      if (armed && cycle_next == 4'd1)
        CODE <= weighted;
    end

endmodule
