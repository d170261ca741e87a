`timescale 1ns / 1ps

// Sequencer, successive-approximation register and correction of the SAR
// converter. A conversion takes 16 clock cycles: the samplers track during
// cycles 0 to 3, the reset switches release the top and LSB nodes at the
// cycle-3 falling edge, and the 11 decisions follow at the rising edges of
// cycles 5 to 15. The comparator decides on a rising edge and the DAC bits
// change on the next falling edge. The LSB-array result is weighted by K
// from sar_k_pkg before the code is rounded to 10 bits.
module sar_logic
  import sar_k_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        cmp,
    output logic        reset,
    output logic        sample,
    output logic        park,
    output logic        cmp_clk,
    output logic [10:0] dac,
    output logic        pd,
    output logic        vcm_fast,
    output logic [9:0]  code,
    output logic [10:0] raw,
    output logic        valid
);

  localparam logic [5:0] LSB_MIDDLE = 6'b100000;
  localparam int FAST_CYCLES = 8;

  // Power-down needs no clock, so it comes straight from enable.
  logic clear;
  assign pd = ~enable;
  assign clear = ~rst_n | ~enable;

  // Release of the internal reset is synchronised to the clock.
  logic [1:0] awake;
  always_ff @(posedge clk or posedge clear)
    if (clear) awake <= '0;
    else awake <= {awake[0], 1'b1};

  logic running;
  assign running = awake[1];

  // Cycle counter, rising edge
  logic       converting;
  logic [3:0] cycle;
  logic       begin_next;
  assign begin_next = running & start & (~converting | cycle == 4'd15);

  // VCM fast leg
  // The 500 ns count starts at the synchronised release of reset, so an
  // asynchronous enable neither stretches nor cuts it, and the leg is off
  // while the macro is held in reset. Besides that window, the fast leg is
  // on while a conversion that starts from idle is tracking. Its plates
  // leave VREF with no park step before them, and the charge they draw
  // through the top nodes would pull VCM about 120 mV low at the sampling
  // instant.
  logic [3:0] fast_count;
  logic       fast_track;
  always_ff @(posedge clk or posedge clear)
    if (clear) fast_count <= '0;
    else if (running && fast_count != FAST_CYCLES) fast_count <= fast_count + 1'b1;

  always_ff @(posedge clk or posedge clear)
    if (clear) fast_track <= 1'b0;
    else fast_track <= (begin_next & ~converting) | (fast_track & converting & cycle < 4'd3);

  assign vcm_fast = running & (fast_count != FAST_CYCLES | fast_track);

  // Reset boost refresh
  // The reset switches' boost capacitors recharge only while reset is low.
  // While the macro idles, reset is released for the high phase of one
  // cycle in every 16, and again in cycle 0 of a conversion that starts
  // from idle, so every sampling instant sees a fully charged boost. The
  // plates are parked and still then, so the floating top and LSB nodes
  // keep their charge.
  logic [3:0] idle_count;
  always_ff @(posedge clk or posedge clear)
    if (clear) idle_count <= '0;
    else if (running && !converting) idle_count <= idle_count + 1'b1;
    else idle_count <= '0;

  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      converting <= 1'b0;
      cycle <= '0;
    end else if (begin_next) begin
      converting <= 1'b1;
      cycle <= '0;
    end else if (converting) begin
      converting <= cycle != 4'd15;
      cycle <= cycle + 1'b1;
    end

  // Phase registers. Each switch signal is the AND of a rising-edge and a
  // falling-edge register, so it can move on either edge without a glitch.
  logic track_rise, park_rise, refresh_rise;
  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      track_rise <= 1'b0;
      park_rise <= 1'b1;
      refresh_rise <= 1'b0;
    end else begin
      track_rise <= begin_next | (converting & cycle < 4'd3);
      park_rise <= begin_next | ~converting | cycle == 4'd15;
      refresh_rise <= running & ~converting & (start | idle_count == 4'd15);
    end

  logic refresh_fall;
  always_ff @(negedge clk or posedge clear)
    if (clear) refresh_fall <= 1'b0;
    else refresh_fall <= refresh_rise;

  logic track_fall, release_fall, cmp_enable;
  logic [10:0] bits;
  logic [10:0] decisions;
  logic last_fall;

  always_ff @(negedge clk or posedge clear)
    if (clear) begin
      track_fall <= 1'b0;
      release_fall <= 1'b0;
      cmp_enable <= 1'b0;
      bits <= {5'b00000, LSB_MIDDLE};
      decisions <= '0;
      last_fall <= 1'b0;
    end else begin
      last_fall <= 1'b0;
      if (converting) begin
        case (cycle)
          4'd0: begin
            track_fall <= 1'b1;
            release_fall <= 1'b0;
          end
          4'd1: bits[10:6] <= 5'b10000;
          4'd3: release_fall <= 1'b1;
          4'd4: begin
            track_fall <= 1'b0;
            bits[5:0] <= '0;
            cmp_enable <= 1'b1;
          end
          default: ;
        endcase

        // Decision k is taken at the rising edge of cycle 5 + k and stored here.
        if (cycle >= 4'd5) begin
          decisions[15-cycle] <= ~cmp;
          bits[15-cycle] <= ~cmp;
          if (cycle != 4'd15) bits[14-cycle] <= 1'b1;
        end

        // The LSB array goes back to its middle setting before reset closes.
        if (cycle == 4'd15) begin
          bits[5:0] <= LSB_MIDDLE;
          cmp_enable <= 1'b0;
          last_fall <= 1'b1;
        end
      end
    end

  assign sample = track_rise & track_fall;
  assign park = park_rise & ~track_fall;
  assign reset = (park_rise | ~release_fall) & ~(refresh_rise & ~refresh_fall);
  assign cmp_clk = clk & cmp_enable;
  assign dac = bits;

  // Correction: code = round(32 * (M + K * L / 64)), clamped to 10 bits.
  logic [22:0] weighted;
  assign weighted = {decisions[10:6], 16'b0} + K_FIXED * decisions[5:0] + 23'd1024;

  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      code <= '0;
      raw <= '0;
      valid <= 1'b0;
    end else begin
      valid <= last_fall;
      if (last_fall) begin
        raw <= decisions;
        code <= weighted[22:11] > 12'd1023 ? 10'd1023 : weighted[20:11];
      end
    end

endmodule
