`timescale 1ns / 1ps

// Reset, hold and trim control of the modulator, with a 2-flop synchroniser on CLK for every pin. RST_N resets the
// logic asynchronously and is released on a clock edge, after which both integrators are held in reset for
// HOLD_CLOCKS, as they are again after TRIM falls. In trim mode int2 stays in reset. When TRIM rises, int1 is first
// held at zero for SETTLE_CLOCKS with DAC1 dumped, and then on its start threshold for THRESHOLD_CLOCKS; a TDIR
// change in trim mode starts the threshold hold alone. The trim code register loads only in reset or trim mode,
// and only a value that the synchronised pins have kept for two clocks.

module kaskade_ctrl #(
    parameter int HOLD_CLOCKS = 128,
    parameter int SETTLE_CLOCKS = 16,
    parameter int THRESHOLD_CLOCKS = 24
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM,
    input  logic       TDIR,
    input  logic [3:0] TRIM_CODE,
    output logic       RST1,
    output logic       RST2,
    output logic       TRIM_EN,
    output logic       TRST,
    output logic       DIR,
    output logic       BYP,
    output logic [3:0] CODE
);

  localparam int HoldWidth = $clog2(HOLD_CLOCKS);
  localparam int SettleWidth = $clog2(SETTLE_CLOCKS);
  localparam int ThresholdWidth = $clog2(THRESHOLD_CLOCKS);

  logic reset_meta, reset_n;
  logic trim_meta, trim_sync, trim_last;
  logic direction_meta, direction_sync, direction_last;
  logic [3:0] code_meta, code_sync, code_last;
  logic reset_seen_meta, reset_seen;

  logic running;
  logic [HoldWidth-1:0] hold_count;

  logic settling, settle_hold;
  logic [SettleWidth-1:0] settle_count;

  logic threshold_busy, threshold_done, threshold_direction;
  logic [ThresholdWidth-1:0] threshold_count;
  logic threshold_start;

  // Reset synchroniser
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // Mode pin synchronisers
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      trim_meta <= 1'b0;
      trim_sync <= 1'b0;
      trim_last <= 1'b0;
      direction_meta <= 1'b0;
      direction_sync <= 1'b0;
      direction_last <= 1'b0;
    end else begin
      trim_meta <= TRIM;
      trim_sync <= trim_meta;
      trim_last <= trim_sync;
      direction_meta <= TDIR;
      direction_sync <= direction_meta;
      direction_last <= direction_sync;
    end
  end

  // Code pin synchroniser
  // The code path has no reset, because the register must follow the pins while the rest of the logic is held in
  // reset. CODE is therefore defined once the pins have been clocked in for four edges of the reset.
  always_ff @(posedge CLK) begin
    code_meta <= TRIM_CODE;
    code_sync <= code_meta;
    code_last <= code_sync;
  end

  // Reset seen by the code register
  // The register opens two clocks after reset asserts, because the assertion is asynchronous to CLK. Both flops
  // clear as the synchronised release rises, so the register closes on that edge.
  always_ff @(posedge CLK or posedge reset_n) begin
    if (reset_n) begin
      reset_seen_meta <= 1'b0;
      reset_seen <= 1'b0;
    end else begin
      reset_seen_meta <= 1'b1;
      reset_seen <= reset_seen_meta;
    end
  end

  // Code register
  always_ff @(posedge CLK) begin
    if ((reset_seen || trim_sync) && code_sync == code_last) CODE <= code_sync;
  end

  // Integrator hold
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      hold_count <= '0;
    end else if (trim_sync) begin
      running <= 1'b0;
      hold_count <= '0;
    end else if (!running) begin
      hold_count <= hold_count + 1'b1;
      if (hold_count == HoldWidth'(HOLD_CLOCKS - 1)) running <= 1'b1;
    end
  end

  // Settling at zero on trim entry
  // Out of reset or normal mode, DAC1's current leaves int1's outputs on the edge that enters trim mode. The
  // outputs are shorted and the common mode left free until the CMFB has taken up that step, because with both
  // outputs on the threshold taps it cannot, and the common mode rose to 0.84 V at the release.
  assign settle_hold = (trim_sync && !trim_last) || settling;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      settling <= 1'b0;
      settle_count <= '0;
    end else if (!trim_sync) begin
      settling <= 1'b0;
      settle_count <= '0;
    end else if (!trim_last) begin
      settling <= 1'b1;
      settle_count <= SettleWidth'(1);
    end else if (settling) begin
      settle_count <= settle_count + 1'b1;
      if (settle_count == SettleWidth'(SETTLE_CLOCKS - 1)) settling <= 1'b0;
    end
  end

  // Threshold hold in trim mode, once the settling has ended or after a TDIR change
  assign threshold_start = trim_sync && !settle_hold &&
      ((!threshold_busy && !threshold_done) || direction_sync != direction_last);

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      threshold_busy <= 1'b0;
      threshold_done <= 1'b0;
      threshold_direction <= 1'b0;
      threshold_count <= '0;
    end else if (!trim_sync || settle_hold) begin
      threshold_busy <= 1'b0;
      threshold_done <= 1'b0;
      threshold_count <= '0;
    end else if (threshold_start) begin
      threshold_busy <= 1'b1;
      threshold_count <= ThresholdWidth'(1);
    end else if (threshold_busy) begin
      threshold_count <= threshold_count + 1'b1;
      if (threshold_count == ThresholdWidth'(THRESHOLD_CLOCKS - 1)) begin
        threshold_busy <= 1'b0;
        threshold_done <= 1'b1;
        threshold_direction <= direction_sync;
      end
    end
  end

  // Outputs
  // The outputs are decoded from registers so that they switch on the same edge as the synchronised pin, which
  // the trim count relies on. In the normal sequences only one input of a decode changes on an edge, or another
  // input holds its output, so they do not glitch. A pin that changes on the very edge that ends a hold can give a
  // short low glitch on RST2 or TRST while it should stay high.
  assign TRIM_EN = trim_sync;
  assign DIR = direction_sync;
  assign RST1 = (!running && !trim_sync) || settle_hold;
  assign RST2 = !running || trim_sync;
  assign BYP = !running && !trim_sync;
  assign TRST = trim_sync && !settle_hold &&
      (threshold_busy || !threshold_done || direction_sync != threshold_direction);

endmodule
