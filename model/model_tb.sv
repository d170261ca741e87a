`timescale 1ns / 1ps

// Converts a list of differential inputs with the real logic around the model.
// +inputs=FILE gives one differential input in volts a line, +codes=FILE
// receives "code raw" a line in the same order, followed with +residues by
// the comparator's input (noise left out) at each of the 11 decisions.
module model_tb;

  localparam real PERIOD = 62.5;
  localparam real COMMON = 0.5;
  localparam int TIMEOUT_CYCLES = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic start = 1'b0;
  real vinp = COMMON;
  real vinn = COMMON;

  logic cmp, reset, sample, park, cmp_clk, pd, vcm_fast, valid;
  logic [10:0] dac, raw;
  logic [9:0] code;

  sar_logic logic_block (
      .clk(clk), .rst_n(rst_n), .enable(enable), .start(start), .cmp(cmp),
      .reset(reset), .sample(sample), .park(park), .cmp_clk(cmp_clk), .dac(dac),
      .pd(pd), .vcm_fast(vcm_fast), .code(code), .raw(raw), .valid(valid)
  );

  adc_model analog (
      .vinp(vinp), .vinn(vinn), .reset(reset), .sample(sample), .park(park),
      .cmp_clk(cmp_clk), .pd(pd), .vcm_fast(vcm_fast), .dac(dac), .cmp(cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic apply(input real difference);
    vinp = COMMON + difference / 2.0;
    vinn = COMMON - difference / 2.0;
  endtask

  // Every conversion must end with a valid strobe in time.
  integer cycles_waiting = 0;
  always @(posedge clk)
    if (start && !valid) begin
      cycles_waiting <= cycles_waiting + 1;
      if (cycles_waiting > TIMEOUT_CYCLES) $fatal(1, "model_tb: no valid strobe for %0d cycles", TIMEOUT_CYCLES);
    end else cycles_waiting <= 0;

  // comparator inputs of the conversion in progress
  real residues[$];
  always @(posedge cmp_clk) #0.01 residues.push_back(analog.comparator_input);

  real inputs[$];
  string input_path, code_path;
  integer input_file, code_file, count;
  real value;

  logic with_residues;
  function string residue_text();
    string text;
    text = "";
    foreach (residues[index]) text = {text, $sformatf(" %.12e", residues[index])};
    return text;
  endfunction

  initial begin
    with_residues = $test$plusargs("residues");
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "model_tb: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "model_tb: no +codes=FILE");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model_tb: cannot open %s", input_path);
    while ($fscanf(input_file, "%f", value) == 1) inputs.push_back(value);
    if (!$feof(input_file)) $fatal(1, "model_tb: %s holds something that is not a number", input_path);
    $fclose(input_file);
    if (inputs.size() == 0) $fatal(1, "model_tb: %s is empty", input_path);
    code_file = $fopen(code_path, "w");

    // wake up, then convert back to back
    #(3 * PERIOD) rst_n = 1'b1;
    enable = 1'b1;
    repeat (10) @(negedge clk);
    apply(inputs[0]);
    start = 1'b1;
    residues.delete();

    // The next conversion begins on the edge that raises valid and samples
    // three and a half cycles later, so its input is set just after valid.
    for (int index = 0; index < inputs.size(); index++) begin
      @(posedge valid);
      #1;
      if (with_residues) begin
        if (residues.size() != 11) $fatal(1, "model_tb: %0d decisions in one conversion", residues.size());
        $fdisplay(code_file, "%0d %0d %s", code, raw, residue_text());
      end else $fdisplay(code_file, "%0d %0d", code, raw);
      residues.delete();
      if (index + 1 < inputs.size()) apply(inputs[index+1]);
    end
    $fclose(code_file);
    $finish;
  end

endmodule
