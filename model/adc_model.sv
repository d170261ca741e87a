`timescale 1ns / 1ps

// Real-number model of the converter's analog side: both split capacitor
// arrays with one capacitance a unit cap, the bootstrapped samplers, the
// plate drivers and the comparator. Each side has two floating nodes (top
// and LSB) joined by the one-unit bridge and the coupling c. Their charges
// are frozen when reset falls and every decision solves the two charge
// equations for the plate voltages of that moment.
//
// The inputs are real nets (input wire real), which Icarus takes with
// -g2012. Parameters come from the file named by +params=FILE, one
// "name value" pair a line, '#' starting a comment. Without +params the
// model is nominal: exact unit caps, the designed bridge, p and c, and no
// offset, noise, sampler or settling error. model/README.md lists the names.
module adc_model (
    input wire real    vinp,
    input wire real    vinn,
    input logic        reset,
    input logic        sample,
    input logic        park,
    input logic        cmp_clk,
    input logic        pd,
    input logic        vcm_fast,
    input logic [10:0] dac,
    output logic       cmp
);

  localparam int SIDES = 2;
  localparam int MSB_GROUPS = 5;
  localparam int LSB_GROUPS = 6;
  localparam int GROUPS = MSB_GROUPS + LSB_GROUPS;
  localparam real BOLTZMANN = 1.380649e-23;

  // units in each plate group, MSB array first
  function int group_units(input int group);
    return group < MSB_GROUPS ? 16 >> group : 32 >> (group - MSB_GROUPS);
  endfunction

  // Parameters

  real vref = 1.0;
  real vcm = 0.6;
  real unit_weight[0:SIDES*GROUPS-1];  // capacitance of one unit of each group, in units
  real bridge[0:SIDES-1];
  real coupling[0:SIDES-1];  // c, LSB node to top node beyond the bridge
  real lsb_parasitic[0:SIDES-1];  // p, LSB node to everything else
  real top_parasitic[0:SIDES-1];  // top node to ground, comparator input included
  real mismatch_sigma = 0.0;
  integer mismatch_seed = 1;
  real unit_farad = 151.6e-15;
  real temperature = 300.15;
  real comparator_offset = 0.0;
  real comparator_noise = 0.0;
  real sampler_square = 0.0;  // V/V^2 of differential input
  real sampler_cube = 0.0;  // V/V^3 of differential input
  real settling_tau = 0.0;  // ns, every plate
  integer noise_on = 0;
  integer noise_seed = 1;

  // The noise and mismatch generators keep their seeds in these variables.
  integer noise_state;
  integer mismatch_state;

  // Array state

  real group_cap[0:SIDES*GROUPS-1];  // group capacitance with mismatch
  real link[0:SIDES-1];  // bridge plus coupling
  real msb_cap[0:SIDES-1];
  real lsb_cap[0:SIDES-1];
  real top_total[0:SIDES-1];
  real lsb_total[0:SIDES-1];
  real top_charge[0:SIDES-1];
  real lsb_charge[0:SIDES-1];
  real level[0:SIDES*GROUPS-1];  // the level each plate is driven to

  // Every plate settles with the same time constant, so each node needs one
  // sum of C times level and one decaying sum of C times what is left.
  real msb_level_sum[0:SIDES-1];
  real lsb_level_sum[0:SIDES-1];
  real msb_residue[0:SIDES-1];
  real lsb_residue[0:SIDES-1];
  real residue_time = 0.0;
  logic [10:0] applied = '0;
  logic released = 1'b0;

  initial begin
    for (int side = 0; side < SIDES; side++) begin
      for (int group = 0; group < GROUPS; group++) unit_weight[side*GROUPS+group] = 1.0;
      bridge[side] = 1.0;
      coupling[side] = 0.0;
      lsb_parasitic[side] = 0.17;
      top_parasitic[side] = 0.3;
      top_charge[side] = 0.0;
      lsb_charge[side] = 0.0;
      msb_residue[side] = 0.0;
      lsb_residue[side] = 0.0;
    end
    read_parameters();
    draw_capacitors();
    noise_state = noise_seed;
    for (int index = 0; index < SIDES * GROUPS; index++) level[index] = 0.0;
    for (int side = 0; side < SIDES; side++) begin
      msb_level_sum[side] = 0.0;
      lsb_level_sum[side] = 0.0;
    end
    cmp = 1'b0;
    if ($test$plusargs("report_k")) report_k();
  end

  // Parameter file

  task set_parameter(input string name, input real value);
    int side;
    int found;
    string base;
    side = -1;
    base = name;
    if (name.len() > 2 && name.substr(name.len() - 2, name.len() - 1) == "_p") begin
      side = 0;
      base = name.substr(0, name.len() - 3);
    end else if (name.len() > 2 && name.substr(name.len() - 2, name.len() - 1) == "_n") begin
      side = 1;
      base = name.substr(0, name.len() - 3);
    end

    found = 1;
    if (side >= 0) begin
      if (base == "bridge") bridge[side] = value;
      else if (base == "coupling") coupling[side] = value;
      else if (base == "lsb_parasitic") lsb_parasitic[side] = value;
      else if (base == "top_parasitic") top_parasitic[side] = value;
      else if (base == "msb16") unit_weight[side*GROUPS+0] = value;
      else if (base == "msb8") unit_weight[side*GROUPS+1] = value;
      else if (base == "msb4") unit_weight[side*GROUPS+2] = value;
      else if (base == "msb2") unit_weight[side*GROUPS+3] = value;
      else if (base == "msb1") unit_weight[side*GROUPS+4] = value;
      else if (base == "lsb32") unit_weight[side*GROUPS+5] = value;
      else if (base == "lsb16") unit_weight[side*GROUPS+6] = value;
      else if (base == "lsb8") unit_weight[side*GROUPS+7] = value;
      else if (base == "lsb4") unit_weight[side*GROUPS+8] = value;
      else if (base == "lsb2") unit_weight[side*GROUPS+9] = value;
      else if (base == "lsb1") unit_weight[side*GROUPS+10] = value;
      else found = 0;
    end else begin
      if (name == "vref") vref = value;
      else if (name == "vcm") vcm = value;
      else if (name == "mismatch_sigma") mismatch_sigma = value;
      else if (name == "mismatch_seed") mismatch_seed = $rtoi(value);
      else if (name == "unit_farad") unit_farad = value;
      else if (name == "temperature") temperature = value;
      else if (name == "comparator_offset") comparator_offset = value;
      else if (name == "comparator_noise") comparator_noise = value;
      else if (name == "sampler_square") sampler_square = value;
      else if (name == "sampler_cube") sampler_cube = value;
      else if (name == "settling_tau") settling_tau = value;
      else if (name == "noise_on") noise_on = $rtoi(value);
      else if (name == "noise_seed") noise_seed = $rtoi(value);
      else found = 0;
    end
    if (!found) $fatal(1, "adc_model: unknown parameter %s", name);
  endtask

  task read_parameters();
    string path;
    string line;
    string name;
    real value;
    integer file;
    integer count;
    integer number;
    if (!$value$plusargs("params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "adc_model: cannot open %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      number++;
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "adc_model: %s line %0d is not \"name value\": %s", path, number, line);
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  // Mismatch
  // One normal draw a unit cap, the bridge included, in a fixed order.
  function real mismatch_normal();
    return $dist_normal(mismatch_state, 0, 1000000) / 1.0e6;
  endfunction

  function real noise_normal();
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  task draw_capacitors();
    real sum;
    mismatch_state = mismatch_seed;
    for (int side = 0; side < SIDES; side++) begin
      msb_cap[side] = 0.0;
      lsb_cap[side] = 0.0;
      for (int group = 0; group < GROUPS; group++) begin
        sum = 0.0;
        for (int unit = 0; unit < group_units(group); unit++)
          sum += unit_weight[side*GROUPS+group] * (1.0 + mismatch_sigma * mismatch_normal());
        group_cap[side*GROUPS+group] = sum;
        if (group < MSB_GROUPS) msb_cap[side] += sum;
        else lsb_cap[side] += sum;
      end
      link[side] = bridge[side] * (1.0 + mismatch_sigma * mismatch_normal()) + coupling[side];
      top_total[side] = msb_cap[side] + link[side] + top_parasitic[side];
      lsb_total[side] = lsb_cap[side] + link[side] + lsb_parasitic[side];
    end
  endtask

  // Charge equations of one side
  //   Qt = sum Ci (T - Bi) + X (T - L) + Ct T
  //   Ql = sum Dj (L - Ej) + X (L - T) + p L
  // with X the bridge plus c, Bi the MSB plates and Ej the LSB plates.
  // msb_plates and lsb_plates are the sums of Ci Bi and Dj Ej.
  task solve_nodes(input int side, input real msb_plates, input real lsb_plates, output real top, output real lsb);
    real b1, b2, det;
    b1 = top_charge[side] + msb_plates;
    b2 = lsb_charge[side] + lsb_plates;
    det = top_total[side] * lsb_total[side] - link[side] * link[side];
    top = (b1 * lsb_total[side] + link[side] * b2) / det;
    lsb = (top_total[side] * b2 + link[side] * b1) / det;
  endtask

  // Plates
  // A driven plate settles exponentially towards its level. A tracking plate
  // follows the input at once, because the sampler's lag and distortion are
  // applied at the sampling instant. Parking, power-down and the end of
  // tracking are taken as instant, since no decision follows them within a
  // settling time.
  function real sampler_error(input real difference);
    return sampler_square * difference * difference + sampler_cube * difference * difference * difference;
  endfunction

  function logic tracking();
    return !pd && !park && sample;
  endfunction

  // Group g is set by dac[10 - g], the 16-unit MSB plate by dac[10].
  task drive_group(input int group);
    real target_p, step_p, step_n;
    target_p = (pd || !dac[10-group]) ? 0.0 : vref;
    step_p = group_cap[group] * (target_p - level[group]);
    step_n = group_cap[GROUPS+group] * ((pd ? 0.0 : vref - target_p) - level[GROUPS+group]);
    level[group] += step_p / group_cap[group];
    level[GROUPS+group] += step_n / group_cap[GROUPS+group];
    if (group < MSB_GROUPS) begin
      msb_level_sum[0] += step_p;
      msb_level_sum[1] += step_n;
      msb_residue[0] -= step_p;
      msb_residue[1] -= step_n;
    end else begin
      lsb_level_sum[0] += step_p;
      lsb_level_sum[1] += step_n;
      lsb_residue[0] -= step_p;
      lsb_residue[1] -= step_n;
    end
  endtask

  task decay_residues();
    real factor;
    if ($realtime == residue_time) return;
    factor = settling_tau > 0.0 ? $exp(-($realtime - residue_time) / settling_tau) : 0.0;
    msb_residue[0] *= factor;
    msb_residue[1] *= factor;
    lsb_residue[0] *= factor;
    lsb_residue[1] *= factor;
    residue_time = $realtime;
  endtask

  // every MSB plate of a side at one level at once
  task place_msb(input real level_p, input real level_n);
    msb_level_sum[0] = msb_cap[0] * level_p;
    msb_level_sum[1] = msb_cap[1] * level_n;
    msb_residue[0] = 0.0;
    msb_residue[1] = 0.0;
    for (int group = 0; group < MSB_GROUPS; group++) begin
      level[group] = level_p;
      level[GROUPS+group] = level_n;
    end
  endtask

  logic [10:0] changed;
  always @(dac) begin
    changed = dac ^ applied;
    applied = dac;
    decay_residues();
    for (int group = MSB_GROUPS; group < GROUPS; group++) if (changed[10-group]) drive_group(group);
    if (!pd && !park && !sample)
      for (int group = 0; group < MSB_GROUPS; group++) if (changed[10-group]) drive_group(group);
  end

  always @(park or pd) begin
    decay_residues();
    if (pd) place_msb(0.0, 0.0);
    else if (park) place_msb(vref, vref);
    else if (sample) place_msb(vinp, vinn);
    else for (int group = 0; group < MSB_GROUPS; group++) drive_group(group);
    for (int group = MSB_GROUPS; group < GROUPS; group++) drive_group(group);
  end

  // The plates leave the input when the samplers open and then settle to
  // the starting pattern.
  always @(sample) begin
    decay_residues();
    if (!pd && !park) begin
      place_msb(vinp, vinn);
      if (!sample) for (int group = 0; group < MSB_GROUPS; group++) drive_group(group);
    end
  end

  // Sampling instant
  // The charges are frozen with the top and LSB nodes at VCM, the MSB plates
  // at the input plus the sampler's error (or where they are driven, if the
  // samplers are off) and the LSB plates where their drivers hold them.
  // kT/C noise goes onto each node's charge.
  task freeze();
    real error, common, input_level;
    decay_residues();
    error = sampler_error(vinp - vinn) / 2.0;
    common = pd ? 0.0 : vcm;
    for (int side = 0; side < SIDES; side++) begin
      input_level = side == 0 ? vinp + error : vinn - error;
      top_charge[side] = (top_total[side] - link[side]) * common;
      lsb_charge[side] = (lsb_total[side] - link[side]) * common - lsb_level_sum[side] - lsb_residue[side];
      if (tracking()) top_charge[side] -= msb_cap[side] * input_level;
      else top_charge[side] -= msb_level_sum[side] + msb_residue[side];
      if (noise_on != 0) begin
        top_charge[side] += $sqrt(BOLTZMANN * temperature * top_total[side] / unit_farad) * noise_normal();
        lsb_charge[side] += $sqrt(BOLTZMANN * temperature * lsb_total[side] / unit_farad) * noise_normal();
      end
    end
  endtask

  always @(negedge reset) begin
    freeze();
    released = 1'b1;
  end

  always @(posedge reset) released = 1'b0;

  // Comparator
  task top_nodes(output real top_p, output real top_n);
    real lsb, common;
    common = pd ? 0.0 : vcm;
    top_p = common;
    top_n = common;
    if (!released) return;
    decay_residues();
    solve_nodes(0, msb_level_sum[0] + msb_residue[0], lsb_level_sum[0] + lsb_residue[0], top_p, lsb);
    solve_nodes(1, msb_level_sum[1] + msb_residue[1], lsb_level_sum[1] + lsb_residue[1], top_n, lsb);
  endtask

  // comparator_input is kept without noise for the transition search
  real comparator_input = 0.0;
  always @(posedge cmp_clk) begin
    real top_p, top_n, difference;
    top_nodes(top_p, top_n);
    comparator_input = top_p - top_n + comparator_offset;
    difference = comparator_input;
    if (noise_on != 0) difference += comparator_noise * noise_normal();
    cmp <= difference > 0.0;
  end

  // K as the k testbench measures it: one volt on every MSB plate, then on
  // every LSB plate, with no charge on the nodes, and the top node's step.
  task report_k();
    real msb, lsb, node;
    for (int side = 0; side < SIDES; side++) begin
      solve_nodes(side, msb_cap[side], 0.0, msb, node);
      solve_nodes(side, 0.0, lsb_cap[side], lsb, node);
      $display("k_model_%s = %.6f", side == 0 ? "p" : "n", 64.0 * (lsb / 63.0) / (msb / 31.0));
    end
  endtask

endmodule
