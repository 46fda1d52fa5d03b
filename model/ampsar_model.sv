`timescale 1ns / 1ps

// Real-number model of the converter around the SAR logic itself (rtl/sar_logic.sv).
// The top plates sample the inputs with the switches' tracking error, their charge, the preamp
// pair's gate charge and kT/C noise, then move by charge conservation as the logic raises
// bottom plates to the reference.
// At each strobe the comparator sees the top-plate difference with its offset, noise and the
// memory of its last decision, and drives the logic after the latch's delay. The parameters
// come from block simulations at one corner, read from the file named by +model_params; with
// no file the model is an ideal converter.
module ampsar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    input  real        vinp_slope,  // V/ns at the sampling instant, for the tracking error
    input  real        vinn_slope,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:0] dac_p,
    output logic [8:0] dac_n,
    output logic [9:0] dout,
    output logic       valid
);

  localparam real Boltzmann = 1.380649e-23;
  localparam real MidLevel = 0.45;
  localparam int Bits = 9;
  localparam int Strobes = 10;
  localparam int P = 0;
  localparam int N = 1;
  localparam int PairLevels = 19;
  localparam real PairStep = 0.05;

  // block figures, ideal until the file is read
  real vref_strobe   [Strobes];   // reference at each strobe, MSB first (V)
  // per side, index P or N
  real weight        [2][Bits];   // top-plate step per volt of bottom plate, at mid level
  real c_total       [2];         // top-plate capacitance at mid level (F)
  real c_slope       [2];         // relative change of that capacitance per volt
  real charge        [2][5];      // switches' charge against (v - 0.45), quartic (V)
  real pair_charge   [2][PairLevels];  // pair's tracking charge over C_T, 0 to 0.9 V (V)
  real tau_low_ns = 0.0;          // tracking time constant at 0.045, 0.45 and 0.855 V
  real tau_mid_ns = 0.0;
  real tau_high_ns = 0.0;
  real offset_low_v = 0.0;        // comparator trip point at 0.45 and 0.9 V common mode
  real offset_high_v = 0.0;
  real preamp_noise_low_v = 0.0;  // input-referred rms at 0.45 and 0.9 V common mode,
  real preamp_noise_high_v = 0.0; // estimates from .noise
  real latch_noise_low_v = 0.0;
  real latch_noise_high_v = 0.0;
  real strobe_error_v = 0.0;      // preamp memory of the last decision at the strobe
  real latch_delay_ns = 1.0;
  real unit_sigma = 0.0;          // relative sigma of one unit capacitor
  real temperature_k = 300.15;
  int  ktc_on = 0;                // kT/C noise drawn, 0 or 1
  int  seed = 1;

  // state
  real v_sampled [2];
  real v_top     [2];
  real mismatch  [2][Bits];       // each bit's capacitance over its nominal, drawn per unit
  int  strobe_index;
  int  last_decision;
  logic decide_p, decide_n;

  sar_logic logic_core (
      .clk     (clk),
      .rst_n   (rst_n),
      .decide_p(decide_p),
      .decide_n(decide_n),
      .sample  (sample),
      .comp_clk(comp_clk),
      .dac_p   (dac_p),
      .dac_n   (dac_n),
      .dout    (dout),
      .valid   (valid)
  );

  // sampling instant
  // The switches open on the falling edge of sample. What the top plate holds is the input
  // delayed by the switch's time constant at that level, plus the charge that the switch
  // leaves there, plus kT/C noise. The preamp's gate charge near balance is part of the
  // plate's capacitance; what the pair held while tracking, beyond that, is added here as
  // the level it moves the plate by once the tail comes on.
  always @(negedge sample) begin
    v_sampled[P] = vinp - tau_at(vinp) * vinp_slope + sampling_charge(P, vinp)
                   + pair_shift(P, vinp) + (ktc_on ? gaussian(ktc_sigma(P)) : 0.0);
    v_sampled[N] = vinn - tau_at(vinn) * vinn_slope + sampling_charge(N, vinn)
                   + pair_shift(N, vinn) + (ktc_on ? gaussian(ktc_sigma(N)) : 0.0);
    strobe_index  = 0;
    last_decision = 0;
  end

  // decision
  // The strobe sees each top plate where charge conservation puts it for the bottom plates
  // raised so far, all at the reference's value at that strobe.
  always @(posedge comp_clk) begin
    real vref_now, difference, common_mode;
    vref_now    = vref_strobe[strobe_index < Strobes ? strobe_index : Strobes - 1];
    v_top[P]    = top_plate(P, vref_now * raised(P, dac_p));
    v_top[N]    = top_plate(N, vref_now * raised(N, dac_n));
    common_mode = (v_top[P] + v_top[N]) / 2.0;
    difference  = v_top[P] - v_top[N] - offset_at(common_mode)
                  + last_decision * strobe_error_v + gaussian(noise_at(common_mode));
    last_decision = difference > 0.0 ? 1 : -1;
    strobe_index  = strobe_index + 1;
    #(latch_delay_ns);
    if (comp_clk) begin
      decide_p = last_decision > 0;
      decide_n = last_decision < 0;
    end
  end

  always @(negedge comp_clk) begin
    #(latch_delay_ns);
    decide_p = 1'b0;
    decide_n = 1'b0;
  end

  // top plate against the charge that its bottom plates moved onto it
  // With C(v) = C0 (1 + s (v - v0)), the charge from v_start to v is
  // C0 ((v - v0) + s/2 (v - v0)^2), which we solve for v.
  function automatic real top_plate(input int side, input real moved);
    real slope, x_start, total;
    slope   = c_slope[side];
    x_start = v_sampled[side] - MidLevel;
    total   = x_start + slope / 2.0 * x_start * x_start + moved;
    if (slope == 0.0) return MidLevel + total;
    return MidLevel + (-1.0 + $sqrt(1.0 + 2.0 * slope * total)) / slope;
  endfunction

  function automatic real raised(input int side, input logic [8:0] bits);
    raised = 0.0;
    for (int k = 0; k < Bits; k++) if (bits[k]) raised += weight[side][k] * mismatch[side][k];
  endfunction

  function automatic real tau_at(input real level);
    // quadratic through the three measured levels
    real x;
    x = (level - MidLevel) / 0.405;
    return tau_mid_ns + x * (tau_high_ns - tau_low_ns) / 2.0
           + x * x * ((tau_high_ns + tau_low_ns) / 2.0 - tau_mid_ns);
  endfunction

  function automatic real offset_at(input real common_mode);
    return offset_low_v + (offset_high_v - offset_low_v) * (common_mode - MidLevel) / 0.45;
  endfunction

  // the preamp's and the latch's noise, each interpolated, added in power
  function automatic real noise_at(input real common_mode);
    real preamp, latch;
    preamp = preamp_noise_low_v
             + (preamp_noise_high_v - preamp_noise_low_v) * (common_mode - MidLevel) / 0.45;
    latch = latch_noise_low_v
            + (latch_noise_high_v - latch_noise_low_v) * (common_mode - MidLevel) / 0.45;
    return $sqrt(preamp * preamp + latch * latch);
  endfunction

  function automatic real ktc_sigma(input int side);
    return $sqrt(Boltzmann * temperature_k / c_total[side]);
  endfunction

  function automatic real sampling_charge(input int side, input real level);
    real x;
    x = level - MidLevel;
    return charge[side][0] + x * (charge[side][1] + x * (charge[side][2]
           + x * (charge[side][3] + x * charge[side][4])));
  endfunction

  // linear between the table's levels, held at its ends
  function automatic real pair_shift(input int side, input real level);
    real position;
    int  index;
    position = level / PairStep;
    if (position <= 0.0) return pair_charge[side][0];
    if (position >= PairLevels - 1) return pair_charge[side][PairLevels - 1];
    index = int'($floor(position));
    return pair_charge[side][index]
           + (position - index) * (pair_charge[side][index + 1] - pair_charge[side][index]);
  endfunction

  function automatic real gaussian(input real sigma);
    if (sigma <= 0.0) return 0.0;
    return sigma * normal_draw();
  endfunction

  // unit normal on the model's own seed, in steps of 1e-6
  function automatic real normal_draw();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // unit mismatch
  // Each unit of a bit gets its own draw; the dummy and every other unit move the total, so
  // each weight is its bit's share of the side's drawn units.
  task automatic draw_mismatch(input int side);
    real bit_units[Bits], total;
    total = 0.0;
    for (int k = 0; k < Bits; k++) begin
      bit_units[k] = 0.0;
      for (int unit = 0; unit < (1 << k); unit++) bit_units[k] += 1.0 + unit_draw();
      total += bit_units[k];
    end
    total += 1.0 + unit_draw();
    for (int k = 0; k < Bits; k++) mismatch[side][k] = bit_units[k] / (1 << k) * 512.0 / total;
  endtask

  function automatic real unit_draw();
    return unit_sigma * normal_draw();
  endfunction

  // parameters
  initial begin
    string path;
    decide_p = 1'b0;
    decide_n = 1'b0;
    strobe_index = 0;
    last_decision = 0;
    for (int k = 0; k < Strobes; k++) vref_strobe[k] = 0.9;
    for (int side = P; side <= N; side++) begin
      v_sampled[side] = MidLevel;
      c_total[side]   = 5e-12;
      c_slope[side]   = 0.0;
      for (int k = 0; k < Bits; k++) weight[side][k] = (1 << k) / 512.0;
      for (int k = 0; k < 5; k++) charge[side][k] = 0.0;
      for (int k = 0; k < PairLevels; k++) pair_charge[side][k] = 0.0;
    end
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    void'($value$plusargs("model_seed=%d", seed));
    draw_mismatch(P);
    draw_mismatch(N);
  end

  // Icarus compares strings correctly in if, not in case.
  function automatic int entries(input string name);
    if (name == "vref_strobe") return Strobes;
    if (name == "weight_p" || name == "weight_n") return Bits;
    if (name == "charge_p" || name == "charge_n") return 5;
    if (name == "pair_charge_p" || name == "pair_charge_n") return PairLevels;
    return 0;
  endfunction

  task automatic read_parameters(input string path);
    int file, count, index;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    count = 0;
    while ($fscanf(file, "%s", name) == 1) begin
      index = 0;
      if (entries(name) > 0) begin
        if ($fscanf(file, "%d %f", index, value) != 2) $fatal(1, "model: %s: bad line at %s", path, name);
        if (index < 0 || index >= entries(name))
          $fatal(1, "model: %s: index %0d of %s out of range", path, index, name);
      end else if ($fscanf(file, "%f", value) != 1) $fatal(1, "model: %s: bad line at %s", path, name);

      if (name == "vref_strobe")                  vref_strobe[index] = value;
      else if (name == "weight_p")                weight[P][index] = value;
      else if (name == "weight_n")                weight[N][index] = value;
      else if (name == "charge_p")                charge[P][index] = value;
      else if (name == "charge_n")                charge[N][index] = value;
      else if (name == "pair_charge_p")           pair_charge[P][index] = value;
      else if (name == "pair_charge_n")           pair_charge[N][index] = value;
      else if (name == "c_total_p")               c_total[P] = value;
      else if (name == "c_total_n")               c_total[N] = value;
      else if (name == "c_slope_p")               c_slope[P] = value;
      else if (name == "c_slope_n")               c_slope[N] = value;
      else if (name == "tau_low_ns")              tau_low_ns = value;
      else if (name == "tau_mid_ns")              tau_mid_ns = value;
      else if (name == "tau_high_ns")             tau_high_ns = value;
      else if (name == "offset_low_v")            offset_low_v = value;
      else if (name == "offset_high_v")           offset_high_v = value;
      else if (name == "preamp_noise_low_v")      preamp_noise_low_v = value;
      else if (name == "preamp_noise_high_v")     preamp_noise_high_v = value;
      else if (name == "latch_noise_low_v")       latch_noise_low_v = value;
      else if (name == "latch_noise_high_v")      latch_noise_high_v = value;
      else if (name == "strobe_error_v")          strobe_error_v = value;
      else if (name == "latch_delay_ns")          latch_delay_ns = value;
      else if (name == "unit_sigma")              unit_sigma = value;
      else if (name == "temperature_k")           temperature_k = value;
      else if (name == "ktc_on")                  ktc_on = int'(value);
      else $fatal(1, "model: %s: unknown parameter %s", path, name);
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "model: %s holds no parameter", path);
  endtask

endmodule
