`timescale 1ns / 1ps

// Waveforms of the logic for the datasheet's timing diagram: one conversion
// from an enabled idle and the next one in a run.
module timing_tb;
  import sar_k_pkg::*;

  localparam real PERIOD = 62.5;
  localparam logic [10:0] PATTERN = 11'b10110011010;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic start = 1'b0;
  logic cmp = 1'b0;

  logic        reset, sample, park, cmp_clk, pd, vcm_fast, valid;
  logic [10:0] dac, raw;
  logic [9:0]  code;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // The comparator resolves shortly after its clock rises and holds the
  // decision until the next evaluation.
  int decision = 0;
  always @(posedge cmp_clk) begin
    #2 cmp <= PATTERN[10 - decision % 11];
    decision <= decision + 1;
  end

  initial begin
    $dumpfile("timing.vcd");
    $dumpvars(1, timing_tb);

    // Stimulus edges sit in the low phase of the clock, away from its edges.
    #(1.25 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD) enable = 1'b1;
    #(12 * PERIOD) start = 1'b1;
    #(20 * PERIOD) start = 1'b0;
    #(18 * PERIOD) $finish;
  end
endmodule
