`timescale 1ns/1ps

// Real-number model of the macro. Block parameters are read at time zero from the file named by the
// plusarg model_params (`name = value` lines in SI units, as scripts/model_params.py writes them). The
// module parameters are imbalances and faults that a bench places on top of them.
module mudth_model #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter bit T1Open = 1'b0,
  parameter bit T2Open = 1'b0,
  parameter real StepNs = 0.25,
  parameter real HoldStartNs = 3.0
) (
  input real vdd,
  input real vss,
  input real vinp,
  input real vinn,
  input real vcmi,
  input real vcmo,
  input real vcmx,
  input real ibias,
  input real vtest,
  input wire clk,
  input wire [4:0] trim,
  input wire test_en,
  input wire test_side,
  input wire test_sel,
  output real voutp = 0.0,
  output real voutn = 0.0
);
  localparam int P = 0;
  localparam int N = 1;
  localparam real Pi = 3.14159265358979;
  localparam real RippleHz = 1.0e6;

  // block parameters
  real cs_p, cf_p, cp_p, cs_n0, cf_n0, cp_n;
  real trim_n [5], cf_trim_n [5];
  real pair_n [5][5];
  real ota_gain, ota_gbw, ota_slew, ota_offset, ota_psr, ota_psr_q, ota_gcd;
  real ota_follower_gain, ota_gain_high, ota_gain_low;
  real s2_ron, s2_charge, s1_ron, s1_ron_low, s1_ron_high, leak_x;

  // state of each side
  real cs [2], cf [2], cp [2];
  real charge [2], x [2], bp [2], f [2];
  real vin_previous [2];
  real vdd_previous, vdd_rest;
  real vd = 0.0;
  real vd_target = 0.0;
  bit loaded = 1'b0;
  logic clk_previous, test_previous;
  realtime hold_edge = -1.0e9;

  localparam int Count = 42;
  string names [Count];
  real values [Count];
  bit seen [Count];

  task automatic read_parameters();
    string path, line, name;
    real value;
    int fd, count, index, missing;
    names = '{"cs_p", "cf_p", "cp_p", "cs_n0", "cf_n0", "cp_n", "trim_n0", "trim_n1", "trim_n2", "trim_n3",
              "trim_n4", "pair_n01", "pair_n02", "pair_n12", "pair_n03", "pair_n13", "pair_n23", "pair_n04",
              "pair_n14", "pair_n24", "pair_n34", "cf_trim_n0", "cf_trim_n1", "cf_trim_n2", "cf_trim_n3",
              "cf_trim_n4", "ota_gain", "ota_gbw", "ota_slew", "ota_offset", "ota_psr", "ota_psr_q", "ota_gcd",
              "ota_follower_gain", "ota_gain_high", "ota_gain_low", "s2_ron", "s2_charge", "s1_ron",
              "s1_ron_low", "s1_ron_high", "leak_x"};
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "mudth_model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "mudth_model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s = %f", name, value);
      if (count != 2)
        $fatal(1, "mudth_model: %s: unreadable line %s", path, line);
      if (value != value || value - value != 0.0)
        $fatal(1, "mudth_model: %s is not finite", name);
      for (index = 0; index < Count; index++)
        if (names[index] == name) begin
          values[index] = value;
          seen[index] = 1'b1;
        end
    end
    $fclose(fd);
    missing = 0;
    for (index = 0; index < Count; index++)
      if (!seen[index]) begin
        $display("mudth_model: %s has no %s", path, names[index]);
        missing = missing + 1;
      end
    if (missing != 0)
      $fatal(1, "mudth_model: %0d parameters missing", missing);
  endtask

  function automatic real parameter_value(input string name);
    for (int index = 0; index < Count; index++)
      if (names[index] == name)
        return values[index];
    $fatal(1, "mudth_model: no parameter %s", name);
    return 0.0;
  endfunction

  task automatic assign_parameters();
    cs_p = parameter_value("cs_p");
    cf_p = parameter_value("cf_p");
    cp_p = parameter_value("cp_p");
    cs_n0 = parameter_value("cs_n0");
    cf_n0 = parameter_value("cf_n0");
    cp_n = parameter_value("cp_n");
    trim_n[0] = parameter_value("trim_n0");
    trim_n[1] = parameter_value("trim_n1");
    trim_n[2] = parameter_value("trim_n2");
    trim_n[3] = parameter_value("trim_n3");
    trim_n[4] = parameter_value("trim_n4");
    for (int high = 0; high < 5; high++) begin
      cf_trim_n[high] = parameter_value($sformatf("cf_trim_n%0d", high));
      for (int low = 0; low < high; low++)
        pair_n[low][high] = parameter_value($sformatf("pair_n%0d%0d", low, high));
    end
    ota_gain = parameter_value("ota_gain");
    ota_gbw = parameter_value("ota_gbw");
    ota_slew = parameter_value("ota_slew");
    ota_offset = parameter_value("ota_offset");
    ota_psr = parameter_value("ota_psr");
    ota_psr_q = parameter_value("ota_psr_q");
    ota_gcd = parameter_value("ota_gcd");
    ota_follower_gain = parameter_value("ota_follower_gain");
    ota_gain_high = parameter_value("ota_gain_high");
    ota_gain_low = parameter_value("ota_gain_low");
    s2_ron = parameter_value("s2_ron");
    s2_charge = parameter_value("s2_charge");
    s1_ron = parameter_value("s1_ron");
    s1_ron_low = parameter_value("s1_ron_low");
    s1_ron_high = parameter_value("s1_ron_high");
    leak_x = parameter_value("leak_x");
  endtask

  // Cs and Cf of side n at the code on the pins
  function automatic real cs_n_at(input logic [4:0] code);
    real sum;
    sum = cs_n0;
    for (int high = 0; high < 5; high++)
      if (code[high] === 1'b1) begin
        sum = sum + trim_n[high];
        for (int low = 0; low < high; low++)
          if (code[low] === 1'b1)
            sum = sum + pair_n[low][high];
      end
    return sum;
  endfunction

  function automatic real cf_n_at(input logic [4:0] code);
    real sum;
    sum = cf_n0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (code[bit_index] === 1'b1)
        sum = sum + cf_trim_n[bit_index];
    return sum;
  endfunction

  // S1's on-resistance, a parabola through its three block figures
  function automatic real s1_resistance(input real level);
    real u;
    u = (level - 0.8) / 0.4;
    return s1_ron + 0.5 * (s1_ron_high - s1_ron_low) * u + (0.5 * (s1_ron_high + s1_ron_low) - s1_ron) * u * u;
  endfunction

  function automatic real total(input int side);
    return cs[side] + cf[side] + cp[side];
  endfunction

  // amplifier error referred to its input: offset, supply and common mode
  function automatic real input_error(input real x_common);
    real ripple, ripple_slope;
    ripple = vdd - vdd_rest;
    ripple_slope = (vdd - vdd_previous) / (StepNs * 1.0e-9);
    return ota_offset + ota_psr * ripple + ota_psr_q * ripple_slope / (2.0 * Pi * RippleHz)
           + ota_gcd * (x_common - vcmx);
  endfunction

  // Hold: charge balance at each x with bp at vcmi and f on its output, the outputs' common mode at
  // vcmo, and vd = -A((x_p - x_n) - v_eq). Linear in vd, then compressed by the gain's change over the
  // swing.
  function automatic real hold_target();
    real base_p, base_n, slope_diff, slope_common, diff0, common0, error0, linear, swing, bend, rise;
    base_p = (charge[P] + cs[P] * vcmi + cf[P] * vcmo) / total(P);
    base_n = (charge[N] + cs[N] * vcmi + cf[N] * vcmo) / total(N);
    slope_diff = cf[P] / (2.0 * total(P)) + cf[N] / (2.0 * total(N));
    slope_common = (cf[P] / (2.0 * total(P)) - cf[N] / (2.0 * total(N))) / 2.0;
    diff0 = base_p - base_n;
    common0 = (base_p + base_n) / 2.0;
    error0 = input_error(common0);
    linear = -ota_gain * (diff0 - error0) / (1.0 + ota_gain * (slope_diff - ota_gcd * slope_common));
    swing = linear / 2.0 / 0.4;
    rise = 0.5 * (ota_gain_high - ota_gain_low);
    bend = 0.5 * (ota_gain_high + ota_gain_low) - 1.0;
    return linear * (1.0 + rise * swing + bend * swing * swing);
  endfunction

  // first-order settling toward the target with the loop's time constant, slew-limited on each output
  task automatic settle(input real target);
    real rate, tau, dt, limit, feedback;
    dt = StepNs * 1.0e-9;
    feedback = (cf[P] / total(P) + cf[N] / total(N)) / 2.0;
    tau = 1.0 / (2.0 * Pi * ota_gbw * feedback);
    limit = 2.0 * ota_slew;
    rate = (target - vd) / tau;
    if (rate > limit)
      vd = vd + limit * dt;
    else if (rate < -limit)
      vd = vd - limit * dt;
    else
      vd = target + (vd - target) * $exp(-dt / tau);
  endtask

  // bottom plate and summing node while S1 and S2 are closed
  task automatic track(input int side, input real vin);
    real slope;
    slope = (vin - vin_previous[side]) / (StepNs * 1.0e-9);
    bp[side] = vin - s1_resistance(vin) * cs[side] * slope;
    x[side] = vcmx + s2_ron * cs[side] * slope;
    f[side] = vcmo;
  endtask

  // S2 opens: the charge at x is fixed from here on
  task automatic freeze(input int side);
    charge[side] = cs[side] * (x[side] - bp[side]) + cf[side] * (x[side] - f[side]) + cp[side] * x[side] + s2_charge;
  endtask

  task automatic leak(input int side);
    charge[side] = charge[side] + leak_x * StepNs * 1.0e-9;
  endtask

  // Test mode: the side under test floats, T1 or T2 carries vtest to one plate, and the amplifier
  // follows x with the other side's output.
  task automatic test_step();
    int side;
    real follow;
    side = (test_side === 1'b1) ? N : P;
    if (test_sel === 1'b1) begin
      bp[side] = vcmi;
      if (!T2Open)
        f[side] = vtest;
    end else begin
      if (!T1Open)
        bp[side] = vtest;
      f[side] = vcmo;
    end
    leak(side);
    x[side] = (charge[side] + cs[side] * bp[side] + cf[side] * f[side]) / total(side);
    follow = vcmx + ota_follower_gain * (x[side] - vcmx);
    if (side == P) begin
      voutn = follow - input_error(x[side]);
      voutp = 2.0 * vcmo - voutn;
    end else begin
      voutp = follow + input_error(x[side]);
      voutn = 2.0 * vcmo - voutp;
    end
    vd = voutp - voutn;
  endtask

  task automatic normal_step();
    if (clk === 1'b1) begin
      track(P, vinp);
      track(N, vinn);
      vd = 0.0;
    end else begin
      leak(P);
      leak(N);
      if ($realtime - hold_edge >= HoldStartNs) begin
        vd_target = hold_target();
        settle(vd_target);
      end
    end
    voutp = vcmo + vd / 2.0;
    voutn = vcmo - vd / 2.0;
  endtask

  initial begin
    read_parameters();
    assign_parameters();
    cs[P] = cs_p * CsScaleP;
    cf[P] = cf_p;
    cp[P] = cp_p + CpExtraP;
    cp[N] = cp_n;
    #0;
    vin_previous[P] = vinp;
    vin_previous[N] = vinn;
    vdd_previous = vdd;
    vdd_rest = vdd;
    clk_previous = clk;
    test_previous = test_en;
    loaded = 1'b1;
  end

  always #(StepNs) if (loaded) begin
    cs[N] = cs_n_at(trim);
    cf[N] = cf_n_at(trim);

    // hold edge, and entry to test mode while clk is high, each open S2 first
    if (test_en === 1'b1 && test_previous !== 1'b1) begin
      freeze((test_side === 1'b1) ? N : P);
    end else if (test_en !== 1'b1 && clk !== 1'b1 && clk_previous === 1'b1) begin
      freeze(P);
      freeze(N);
      hold_edge = $realtime;
      vd = 0.0;
    end

    if (test_en === 1'b1)
      test_step();
    else
      normal_step();

    vin_previous[P] = vinp;
    vin_previous[N] = vinn;
    vdd_previous = vdd;
    clk_previous = clk;
    test_previous = test_en;
  end

endmodule
