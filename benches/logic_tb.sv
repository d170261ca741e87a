`timescale 1ns / 1ps

// Self-checking testbench of sar_logic around the converter model
module logic_tb;
  import sar_k_pkg::*;

  localparam realtime HALF = 31.25;
  localparam realtime PERIOD = 2 * HALF;
  localparam realtime SETTLE = 20.0;
  localparam real VREF = 1.0;

  // A code may differ from 32x of the input (x from the threshold transfer,
  // VIN = VREF (2x - 32) / 31) by half an LSB of rounding, half an LSB for
  // the last decision's step, and up to half an LSB more from the LSB
  // array's weight. The model's nominal array (p = 0.17, c = 0) has K =
  // 0.997 against the logic's 1.011, which moves a code by up to
  // 31.5 * 0.014 = 0.44 LSB. A bit in the wrong place of the MSB array
  // costs 8 LSB or more, and the raw and correction checks are exact.
  localparam real TOLERANCE = 1.5;

  // checks that must each run at least once
  localparam int PHASE = 0, MOVES = 1, DAC_EDGE = 2, TRIAL = 3, MIDDLE = 4, DECISIONS = 5,
                 RAW = 6, CORRECTION = 7, CODE = 8, VALID_WIDTH = 9, VALID_COUNT = 10,
                 FAST_WINDOW = 11, FAST_RESET = 12, FAST_TRACK = 13, PD = 14, ABORT = 15,
                 PERIOD_RUN = 16, START_PD = 17, NO_CLOCK = 18, CHECKS = 19;
  string names[CHECKS] = '{"phase", "moves_on_edges", "dac_on_falling_edges", "trial_pattern",
                           "lsb_middle_at_sampling", "eleven_decisions", "raw", "correction", "code",
                           "valid_width", "valid_count", "vcm_fast_window", "vcm_fast_in_reset",
                           "vcm_fast_tracking", "pd_follows_enable", "abort", "run_period",
                           "start_in_power_down", "enable_without_clock"};
  int runs[CHECKS];
  int failures = 0;

  task automatic check(input int id, input bit ok, input string what);
    runs[id]++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t %s: %s", $realtime, names[id], what);
    end
  endtask

  // controller and converter
  logic clk = 1'b0, rst_n, enable, start = 1'b0;
  wire cmp;
  wire reset, sample, park, cmp_clk, pd, vcm_fast, valid;
  wire [10:0] dac, raw;
  wire [9:0] code;
  real vinp = 0.5, vinn = 0.5;

  sar_logic dut (
      .clk, .rst_n, .enable, .start, .cmp,
      .reset, .sample, .park, .cmp_clk, .dac, .pd, .vcm_fast, .code, .raw, .valid
  );

  adc_model model (
      .vinp, .vinn, .reset, .sample, .park, .cmp_clk, .pd, .vcm_fast, .dac, .cmp
  );

  // Clock, stoppable in its low phase. Edge times are noted before the
  // edge is made, so that outputs moving in the same step see them.
  bit clock_on = 1'b1;
  realtime edge_time = -1.0, async_time = -1.0;
  bit edge_falling;

  always #(HALF) if (clock_on || clk) begin
    edge_time = $realtime;
    edge_falling = clk;
    clk = ~clk;
  end

  task automatic set_reset(input logic value);
    async_time = $realtime;
    rst_n = value;
  endtask

  task automatic set_enable(input logic value);
    async_time = $realtime;
    enable = value;
  endtask

  task automatic set_input(input real difference);
    vinp = 0.5 + difference / 2;
    vinn = 0.5 - difference / 2;
  endtask

  // Inputs change SETTLE after a rising edge, as from a controller on the same clock.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(SETTLE);
  endtask

  // Reference sequencer
  // It follows the conversion timing table one rising edge at a time.
  int sync = 0, cycle = 0, idle_edges = 0;
  bit converting = 0, from_idle = 0, refresh = 0, valid_due = 0;
  int started = 0, completed = 0, valids = 0;

  function automatic bit cleared();
    return rst_n !== 1'b1 || enable !== 1'b1;
  endfunction

  function automatic bit running();
    return !cleared() && sync >= 2;
  endfunction

  task automatic clear_reference();
    sync = 0;
    converting = 0;
    cycle = 0;
    idle_edges = 0;
    refresh = 0;
    valid_due = 0;
  endtask

  // decisions of the conversion in flight and of the last one completed
  logic [10:0] decisions, done_decisions;
  int decided = 0, done_decided;
  real held = 0.0, done_held;
  bit sampled = 0, done_sampled, done_pending = 0;

  bit begun, was_running;
  always @(posedge clk) begin
    if (cleared()) clear_reference();
    else begin
      was_running = sync >= 2;
      begun = was_running && start && (!converting || cycle == 15);
      valid_due = converting && cycle == 15;
      refresh = was_running && !converting && (start || idle_edges % 16 == 15);
      if (was_running && !converting) idle_edges++;
      else idle_edges = 0;
      if (sync < 1000) sync++;

      if (valid_due) begin
        completed++;
        done_decisions = decisions;
        done_decided = decided;
        done_held = held;
        done_sampled = sampled;
        done_pending = 1;
      end

      if (begun) begin
        started++;
        from_idle = !converting;
        converting = 1;
        cycle = 0;
        decided = 0;
        decisions = 'x;
        sampled = 0;
      end else if (converting) begin
        if (cycle == 15) converting = 0;
        else cycle++;
      end
    end
  end

  always @(negedge rst_n or negedge enable) clear_reference();

  // Output levels in every half cycle
  task automatic check_phase(input bit high);
    bit want_reset, want_park, want_sample, want_cmp_clk, want_fast, want_valid;
    want_valid = running() && valid_due;
    want_cmp_clk = 0;
    if (!running()) begin
      {want_reset, want_park, want_sample, want_fast} = 4'b1100;
    end else if (!converting) begin
      want_reset = !(high && refresh);
      want_park = 1;
      want_sample = 0;
      want_fast = sync <= 9;
    end else begin
      want_reset = cycle == 0 ? !(high && from_idle) : (cycle < 3 || (cycle == 3 && high));
      want_park = cycle == 0 && high;
      want_sample = (cycle == 0 && !high) || (cycle >= 1 && cycle <= 3);
      want_cmp_clk = high && cycle >= 5;
      want_fast = sync <= 9 || (from_idle && cycle <= 3);
    end
    check(PHASE, {reset, park, sample, cmp_clk, vcm_fast, valid, pd} ===
                 {want_reset, want_park, want_sample, want_cmp_clk, want_fast, want_valid, !enable},
          $sformatf("cycle %0d %s half: reset park sample cmp_clk vcm_fast valid pd = %b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b",
                    converting ? cycle : -1, high ? "high" : "low", reset, park, sample, cmp_clk, vcm_fast,
                    valid, pd, want_reset, want_park, want_sample, want_cmp_clk, want_fast, want_valid, !enable));
  endtask

  always @(clk) begin
    #5;
    check_phase(clk);
  end

  // Switch signals move only on a clock edge or at once with enable and reset.
  always @(reset, sample, park, cmp_clk, vcm_fast, valid, code, raw)
    check(MOVES, $realtime == edge_time || $realtime == async_time,
          $sformatf("an output moved %.3f ns after the last clock edge", $realtime - edge_time));

  always @(dac)
    check(DAC_EDGE, ($realtime == edge_time && edge_falling) || $realtime == async_time,
          "dac moved away from a falling clock edge");

  // Sampling instant
  int samplings = 0;
  always @(negedge reset)
    if (running() && converting && cycle == 3) begin
      held = vinp - vinn;
      sampled = 1;
      samplings++;
      check(MIDDLE, dac[5:0] === 6'b100000, $sformatf("LSB array at %b when the nodes are released", dac[5:0]));
      check(FAST_TRACK, vcm_fast === (from_idle || sync <= 9),
            $sformatf("vcm_fast %b at the sampling instant of a conversion %s", vcm_fast,
                      from_idle ? "from idle" : "in a run"));
    end

  // Successive approximation: the DAC at each comparator clock holds the
  // decisions so far, a one at the bit under trial and zeros below.
  logic [10:0] trial;
  always @(posedge cmp_clk) begin
    trial = '0;
    for (int bit_index = 10; bit_index > 10 - decided; bit_index--) trial[bit_index] = decisions[bit_index];
    if (decided <= 10) trial[10 - decided] = 1'b1;
    check(TRIAL, decided <= 10 && dac === trial, $sformatf("dac %b at decision %0d, expected %b", dac, decided + 1, trial));
    #1;
    if (decided <= 10) decisions[10 - decided] = ~cmp;
    decided++;
  end

  // Expected code of an input, from the threshold transfer
  function automatic int ideal_code(input real difference);
    real x;
    int rounded;
    x = (31.0 * difference / VREF + 32.0) / 2.0;
    rounded = $rtoi(32.0 * x + 0.5 + 1000.0) - 1000;
    return rounded < 0 ? 0 : rounded > 1023 ? 1023 : rounded;
  endfunction

  function automatic int corrected(input logic [10:0] bits);
    int sum;
    sum = bits[10:6] * 65536 + K_FIXED * bits[5:0] + 1024;
    return sum / 2048 > 1023 ? 1023 : sum / 2048;
  endfunction

  // Results
  realtime valid_rise = -1.0, last_valid = -1.0;
  bit in_run = 0;
  real error, largest_error = 0.0;

  always @(posedge valid) begin
    valids++;
    valid_rise = $realtime;
    if (in_run && last_valid >= 0)
      check(PERIOD_RUN, $realtime - last_valid == 16 * PERIOD,
            $sformatf("%.3f ns between codes with start held high", $realtime - last_valid));
    last_valid = $realtime;
    check(VALID_COUNT, done_pending, "valid with no conversion completed");
    if (done_pending) begin
      done_pending = 0;
      check(DECISIONS, done_decided == 11, $sformatf("%0d decisions", done_decided));
      check(RAW, raw === done_decisions && dac[5:0] === 6'b100000,
            $sformatf("raw %b after decisions %b, LSB array %b", raw, done_decisions, dac[5:0]));
      check(CORRECTION, code === corrected(raw), $sformatf("code %0d from raw %b, expected %0d", code, raw, corrected(raw)));
      check(CODE, done_sampled, "a code with no sampling instant");
      if (done_sampled) begin
        error = code - (31.0 * done_held / VREF + 32.0) * 16.0;
        if (ideal_code(done_held) == 0 || ideal_code(done_held) == 1023)
          check(CODE, code === ideal_code(done_held),
                $sformatf("input %.4f V gave %0d, expected the end code %0d", done_held, code, ideal_code(done_held)));
        else begin
          if ((error < 0 ? -error : error) > largest_error) largest_error = error < 0 ? -error : error;
          check(CODE, error <= TOLERANCE && error >= -TOLERANCE,
                $sformatf("input %.4f V gave %0d, expected %0d (error %.2f LSB)", done_held, code,
                          ideal_code(done_held), error));
        end
        $display("code: input %8.4f V  code %4d  expected %4d", done_held, code, ideal_code(done_held));
      end
    end
  end

  always @(negedge valid)
    if (async_time < valid_rise)
      check(VALID_WIDTH, $realtime - valid_rise == PERIOD,
            $sformatf("valid high for %.3f ns", $realtime - valid_rise));

  // Reset and power-down at once, with or without a clock
  task automatic check_off(input int id, input string what);
    #1;
    check(id, {reset, park, sample, cmp_clk, vcm_fast, valid, pd} === {5'b11000, 1'b0, !enable},
          $sformatf("%s: reset park sample cmp_clk vcm_fast valid pd = %b%b%b%b%b%b%b", what,
                    reset, park, sample, cmp_clk, vcm_fast, valid, pd));
  endtask

  // vcm_fast edges
  realtime fast_rise = -1.0, fast_fall = -1.0;
  always @(posedge vcm_fast) fast_rise = $realtime;
  always @(negedge vcm_fast) fast_fall = $realtime;

  // From the synchronised release (second rising edge) the fast leg is on
  // for exactly 500 ns. Called with reset and enable just released and
  // start low.
  task automatic check_fast_window();
    realtime release_edge;
    @(posedge clk);
    @(posedge clk);
    release_edge = $realtime;
    cycles(10);
    check(FAST_WINDOW, fast_rise == release_edge && fast_fall - fast_rise == 500.0,
          $sformatf("vcm_fast from %.3f to %.3f ns, expected %.3f to %.3f ns", fast_rise, fast_fall,
                    release_edge, release_edge + 500.0));
  endtask

  // A run's next sampling instant, which must come within 16 cycles
  task automatic wait_sampling();
    int seen, waited;
    seen = samplings;
    waited = 0;
    while (samplings == seen && waited < 17) begin
      @(negedge clk);
      waited++;
    end
    check(PERIOD_RUN, samplings != seen, "no sampling instant within 16 cycles in a run");
  endtask

  task automatic convert_once(input real difference);
    int count;
    set_input(difference);
    count = valids;
    start = 1;
    cycles(1);
    start = 0;
    cycles(17);
    check(VALID_COUNT, valids == count + 1, $sformatf("%0d codes from one start pulse", valids - count));
  endtask

  // inputs: both ends and beyond, within 2 % of each end, midscale and a spread
  real singles[] = '{-1.05, -1.0, -0.985, -0.75, -0.5, -0.25, -0.0302, 0.0, 0.0011, 0.123,
                     0.3333, 0.5, 0.66, 0.9, 0.985, 1.0, 1.05};
  real run_inputs[] = '{0.0, 1.0, -1.0, 0.42, -0.61, 0.0323, 0.999, -0.999};

  int count, low_fast;

  initial begin
    // power-on with reset and enable low
    #1;
    set_reset(0);
    set_enable(0);
    cycles(4);
    check_off(PD, "power-on");

    // enable while still in reset: the fast leg stays off (R15)
    set_enable(1);
    low_fast = 0;
    repeat (20) begin
      cycles(1);
      low_fast += vcm_fast !== 1'b0;
    end
    check(FAST_RESET, low_fast == 0, $sformatf("vcm_fast high in %0d of 20 cycles in reset", low_fast));

    // release, the 500 ns window, then idle with boost refreshes
    set_reset(1);
    check_fast_window();
    cycles(40);

    // single conversions from idle
    foreach (singles[index]) begin
      convert_once(singles[index]);
      cycles(3);
    end

    // start held high
    in_run = 1;
    last_valid = -1.0;
    count = valids;
    set_input(run_inputs[0]);
    start = 1;
    for (int index = 1; index < run_inputs.size(); index++) begin
      wait_sampling();
      #1 set_input(run_inputs[index]);
    end
    wait_sampling();
    cycles(2);
    start = 0;
    cycles(16);
    in_run = 0;
    check(VALID_COUNT, valids - count == run_inputs.size(),
          $sformatf("%0d codes from %0d conversions in a run", valids - count, run_inputs.size()));

    // enable falls in the middle of a conversion
    count = valids;
    set_input(0.2);
    start = 1;
    cycles(1);
    start = 0;
    cycles(8);
    set_enable(0);
    check_off(ABORT, "enable low in a conversion");
    cycles(20);
    check(ABORT, valids == count, "a code from a conversion cut by enable");
    set_enable(1);
    check_fast_window();
    convert_once(-0.3);

    // reset falls in the middle of a conversion, then stays low with enable high
    count = valids;
    set_input(0.7);
    start = 1;
    cycles(1);
    start = 0;
    cycles(11);
    set_reset(0);
    check_off(ABORT, "reset low in a conversion");
    low_fast = 0;
    repeat (20) begin
      cycles(1);
      low_fast += vcm_fast !== 1'b0;
    end
    check(FAST_RESET, low_fast == 0, $sformatf("vcm_fast high in %0d of 20 cycles in reset", low_fast));
    check(ABORT, valids == count, "a code from a conversion cut by reset");
    set_reset(1);
    check_fast_window();
    convert_once(0.7);

    // start during power-down, then enable with start still high
    set_enable(0);
    check_off(PD, "enable low");
    count = valids;
    start = 1;
    low_fast = 0;
    repeat (20) begin
      cycles(1);
      low_fast += sample !== 1'b0 || cmp_clk !== 1'b0 || reset !== 1'b1 || valid !== 1'b0;
    end
    check(START_PD, low_fast == 0 && valids == count, "the logic moved on start in power-down");
    set_input(-0.45);
    set_enable(1);
    cycles(2 + 2 * 16);
    start = 0;
    cycles(16);
    check(START_PD, valids == count + 2, $sformatf("%0d codes from two conversions after enable", valids - count));

    // enable without a clock: idle, then in the middle of a conversion
    cycles(2);
    @(negedge clk) clock_on = 0;
    #200;
    set_enable(0);
    check_off(NO_CLOCK, "enable low, clock stopped while idle");
    #500;
    set_enable(1);
    check_off(NO_CLOCK, "enable high, clock stopped");
    #500;
    clock_on = 1;
    check_fast_window();
    count = valids;
    set_input(0.55);
    start = 1;
    cycles(1);
    start = 0;
    cycles(7);
    @(negedge clk) clock_on = 0;
    #300;
    set_enable(0);
    check_off(NO_CLOCK, "enable low, clock stopped in a conversion");
    #500;
    set_enable(1);
    #100;
    clock_on = 1;
    check_fast_window();
    check(NO_CLOCK, valids == count, "a code from a conversion cut with the clock stopped");
    convert_once(0.55);
    cycles(4);

    // summary
    check(VALID_COUNT, valids == completed, $sformatf("%0d valid strobes for %0d conversions", valids, completed));
    foreach (runs[id]) begin
      if (runs[id] == 0) begin
        failures++;
        $display("FAIL check %s never ran", names[id]);
      end
      $display("check %-24s ran %0d times", names[id], runs[id]);
    end
    $display("largest code error %.2f LSB against %.2f allowed", largest_error, TOLERANCE);
    $display("conversions started = %0d", started);
    $display("conversions completed = %0d", completed);
    $display("failures = %0d", failures);
    $display("logic_tb finished");
    $finish;
  end

  initial begin
    #200us;
    $display("FAIL the testbench did not finish within 200 us");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
