`timescale 1ns / 1ps

// Reset of sar_logic from unknown state and inputs, counting unknown outputs
module reset_tb;

  logic clk, rst_n, enable, start, cmp;
  wire reset, sample, park, cmp_clk, pd, vcm_fast, valid;
  wire [10:0] dac, raw;
  wire [9:0] code;

  sar_logic dut (
      .clk, .rst_n, .enable, .start, .cmp,
      .reset, .sample, .park, .cmp_clk, .dac, .pd, .vcm_fast, .code, .raw, .valid
  );

  wire [38:0] outputs = {reset, sample, park, cmp_clk, pd, vcm_fast, valid, dac, raw, code};

  int unknown = 0, snapshots = 0;

  task automatic snapshot(input string when);
    int found;
    found = 0;
    foreach (outputs[index]) found += outputs[index] === 1'bx || outputs[index] === 1'bz;
    unknown += found;
    snapshots++;
    $display("%-58s outputs %b  unknown %0d", when, outputs, found);
  endtask

  task automatic pulse_clock(input int count);
    repeat (count) begin
      #31.25 clk = 1'b1;
      #31.25 clk = 1'b0;
    end
  endtask

  initial begin
    // Power-on: everything unknown, then the controller asserts reset
    // with enable low while start, cmp and the clock are still unknown.
    #10;
    rst_n = 1'b0;
    enable = 1'b0;
    #10 snapshot("reset and enable low, clock, start, cmp unknown");

    // clock starts, start and cmp stay unknown
    clk = 1'b0;
    pulse_clock(3);
    snapshot("three clocks in reset, start and cmp unknown");

    // enable rises while reset is held, then reset is released
    enable = 1'b1;
    #10 snapshot("enable high in reset, start and cmp unknown");
    start = 1'b0;
    rst_n = 1'b1;
    #10 snapshot("reset released, no clock yet");
    pulse_clock(2);
    snapshot("two clocks after release, cmp unknown");

    // reset with enable high and the clock stopped high
    #10 clk = 1'b1;
    start = 1'bx;
    rst_n = 1'b0;
    #10 snapshot("reset with the clock stopped high, start unknown");
    clk = 1'b0;
    rst_n = 1'b1;
    start = 1'b0;
    #10 snapshot("reset released, no clock yet");

    // enable rises from power-down with no clock since, cmp unknown
    enable = 1'b0;
    #10 snapshot("enable low, clock stopped");
    enable = 1'b1;
    #10 snapshot("enable high, before the first clock");
    pulse_clock(1);
    snapshot("one clock after enable, cmp unknown");

    // the clock unknown during reset
    rst_n = 1'b0;
    clk = 1'bx;
    #10 snapshot("reset with the clock unknown");
    clk = 1'b0;
    rst_n = 1'b1;
    #10 snapshot("reset released, no clock yet");

    $display("snapshots = %0d", snapshots);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_tb finished");
    $finish;
  end

endmodule
