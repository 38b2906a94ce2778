// muxsampler real-number model
`timescale 1ns / 1ps

module muxsampler_model #(
    parameter Params = "model.params",
    parameter real SourceOhm = 1000.0,
    parameter real StepNs = 0.05,
    parameter real SettleNs = 0.25
) (
    input  real        pad0,
    input  real        pad1,
    input  real        pad2,
    input  real        pad3,
    input  real        vdd,
    input  real        vref,
    input  real        vcm,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    input  logic       trim_load,
    input  logic [6:0] trim_in,
    output real        out,
    output logic       cal_done,
    output logic       cal_clip,
    output logic [6:0] trim_out
);

  localparam int Levels = 5;
  localparam real Pi = 3.141592653589793;

  // Block parameters, from the model bench's block simulations at one corner.
  // Tables hold one value for each of the five levels in grid_v.
  typedef enum int {
    Grid,
    PadCap,
    InputCap,
    OnResistance,
    OpenLoopGain,
    UnityGain,
    PhaseMargin,
    HeldError,
    SupplyFrequency,
    SupplyGain,
    Injection,
    Tables
  } table_t;
  real table_value[Tables][Levels];
  real r_pad, c_a, c_s, c_sa, c_x, c_inn, c_ls, r_bp;
  real slew_up, slew_down;
  real v_os, trim_bit[7];
  real cmp_offset, cmp_kick, cmp_delay;

  // Supply level against which ripple is taken; a bench at another supply sets it
  real vdd_nominal = 1.2;

  // Derived once the parameters are read
  real psr_flat, psr_tau;

  // Logic
  logic       cmp;
  logic [6:0] trim;
  logic       swap, cal, cal_hold, strobe_en;
  logic [3:0] ch_en;

  control logic_core (
      .clk,
      .rst_n,
      .sel,
      .trim_load,
      .trim_in,
      .cmp,
      .trim,
      .swap,
      .cal,
      .cal_hold,
      .strobe_en,
      .ch_en,
      .cal_done,
      .cal_clip,
      .trim_out
  );

  // State of the channel
  real  v_track;  // plate a against x, as the sampling capacitor sees it
  real  v_sampled;
  real  charge_x;  // charge of the island x at the sampling instant
  real  v_inn_hold;  // inn at the end of the latest hold, with f on vref
  real  v_inn_track;  // the same, frozen by the floating inn through the track
  real  v_final, v_start, kick, kicked_at;
  real  hold_started_at, slew, settle_tau, linear_from;
  logic tracking, holding;
  real  amp_offset_extra = 0.0;  // added offset, for benches that sweep it

  // Read the parameter file
  task automatic read_table(input string line, input table_t which);
    string name;
    real values[Levels];
    if ($sscanf(line, "%s %f %f %f %f %f", name, values[0], values[1], values[2], values[3], values[4]) != Levels + 1)
      $fatal(1, "model: %s needs %0d values: %s", name, Levels, line);
    for (int i = 0; i < Levels; i++) table_value[which][i] = values[i];
  endtask

  initial begin : load
    int fd, fields, read_count;
    string line, name;
    real values[Levels];
    real trim_values[7];
    read_count = 0;
    fd = $fopen(Params, "r");
    if (fd == 0) $fatal(1, "model: no parameter file %s", Params);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s", name);
      read_count++;
      if (name == "grid_v") begin
        read_table(line, Grid);
      end else if (name == "c_pad") begin
        read_table(line, PadCap);
      end else if (name == "c_in") begin
        read_table(line, InputCap);
      end else if (name == "r_on") begin
        read_table(line, OnResistance);
      end else if (name == "a0") begin
        read_table(line, OpenLoopGain);
      end else if (name == "f_unity") begin
        read_table(line, UnityGain);
      end else if (name == "phase_margin") begin
        read_table(line, PhaseMargin);
      end else if (name == "v_held") begin
        read_table(line, HeldError);
      end else if (name == "psr_freq") begin
        read_table(line, SupplyFrequency);
      end else if (name == "psr_gain") begin
        read_table(line, SupplyGain);
      end else if (name == "trim_bit") begin
        fields = $sscanf(line, "%s %f %f %f %f %f %f %f", name, trim_values[0], trim_values[1],
                         trim_values[2], trim_values[3], trim_values[4], trim_values[5], trim_values[6]);
        if (fields != 8) $fatal(1, "model: trim_bit needs 7 values: %s", line);
        for (int b = 0; b < 7; b++) trim_bit[b] = trim_values[b];
      end else begin
        fields = $sscanf(line, "%s %f", name, values[0]);
        if (fields != 2) $fatal(1, "model: unreadable line: %s", line);
        if (name == "r_pad") r_pad = values[0];
        else if (name == "c_a") c_a = values[0];
        else if (name == "c_s") c_s = values[0];
        else if (name == "c_sa") c_sa = values[0];
        else if (name == "c_x") c_x = values[0];
        else if (name == "c_inn") c_inn = values[0];
        else if (name == "c_ls") c_ls = values[0];
        else if (name == "r_bp") r_bp = values[0];
        else if (name == "slew_up") slew_up = values[0];
        else if (name == "slew_down") slew_down = values[0];
        else if (name == "v_os") v_os = values[0];
        else if (name == "cmp_offset") cmp_offset = values[0];
        else if (name == "cmp_kick") cmp_kick = values[0];
        else if (name == "cmp_delay") cmp_delay = values[0];
        else $fatal(1, "model: unknown parameter %s", name);
      end
    end
    $fclose(fd);
    if (read_count != 25) $fatal(1, "model: %0d parameters in %s, expected 25", read_count, Params);
    derive();
  end

  // Smooth curve through the five levels of a table, in Newton's form
  real newton[Tables][Levels];

  task automatic fit_table(input table_t which);
    for (int i = 0; i < Levels; i++) newton[which][i] = table_value[which][i];
    for (int order = 1; order < Levels; order++)
      for (int i = Levels - 1; i >= order; i--)
        newton[which][i] = (newton[which][i] - newton[which][i-1])
                         / (table_value[Grid][i] - table_value[Grid][i-order]);
  endtask

  function automatic real at_level(input table_t which, input real v);
    real sum;
    sum = newton[which][Levels-1];
    for (int i = Levels - 2; i >= 0; i--) sum = sum * (v - table_value[Grid][i]) + newton[which][i];
    return sum;
  endfunction

  // Input-referred amplifier offset at a trim code
  function automatic real amp_offset(input logic [6:0] code);
    real offset;
    offset = v_os + amp_offset_extra - trim_bit[6];
    for (int b = 0; b < 7; b++) if (code[b]) offset += trim_bit[b];
    return offset;
  endfunction

  // Elmore delay of the track network, source to the sampling capacitor.
  // c_in holds plate a and Cs as well as the switch.
  function automatic real track_tau(input real v);
    return SourceOhm * (at_level(PadCap, v) + at_level(InputCap, v)) + r_pad * at_level(InputCap, v)
         + at_level(OnResistance, v) * (c_a + c_s) + r_bp * c_s;
  endfunction

  // Summing-node capacitance on the inn side of S_sum, apart from Cls: S_sum and the wire
  function automatic real c_inn_side();
    return c_inn + c_sa - c_x - c_ls;
  endfunction

  // Output of the flip-around hold, from charge conservation on x, inn and Cls
  //   C_s (v_inn - out) + (C_sa + C_inn) v_inn - C_ls vref = Q_x + Q_inn
  //   v_inn = vcm + Vos - (out - 0.6) / A(out)
  // Q_inn is the charge that the floating inn kept from the end of the previous hold.
  function automatic real held_output(input real q_x, input real v_inn_before, input real offset);
    real q_inn, v_inn, held;
    q_inn = c_inn_side() * v_inn_before + c_ls * (v_inn_before - vref);
    held = q_x / (-c_s) + vcm;
    for (int i = 0; i < 4; i++) begin
      v_inn = vcm + offset - (held - table_value[Grid][2]) / at_level(OpenLoopGain, held);
      held = v_inn + ((c_sa + c_inn) * v_inn - c_ls * vref - q_x - q_inn) / c_s;
    end
    return held;
  endfunction

  // Charge of island x as S_bp opens, with the injection that the held error shows
  function automatic real sampled_charge(input real v_plate);
    return c_s * (vcm - v_plate) + c_x * vcm - c_s * at_level(Injection, v_plate);
  endfunction

  // Fit the injection and the supply path from the block figures
  task automatic derive();
    real injection[Levels];
    real offset, held, sum_ff, sum_f, sum_g, sum_gf, sum_1, omega2, det, flat2, tau2;
    for (int t = PadCap; t < Injection; t++) fit_table(table_t'(t));

    // Injection: what the held error of the block run leaves after offset and gain
    offset = amp_offset(7'd64) - amp_offset_extra;
    for (int i = 0; i < Levels; i++) begin
      held = held_output(c_s * (vcm - table_value[Grid][i]) + c_x * vcm, vcm + offset, offset);
      injection[i] = table_value[HeldError][i] - (held - table_value[Grid][i]);
    end
    for (int i = 0; i < Levels; i++) table_value[Injection][i] = injection[i];
    fit_table(Injection);

    // Supply path: |H|^2 = flat^2 + (omega tau)^2, least squares over the table
    sum_1 = 0; sum_f = 0; sum_ff = 0; sum_g = 0; sum_gf = 0;
    for (int i = 0; i < Levels; i++) begin
      omega2 = (2.0 * Pi * table_value[SupplyFrequency][i]) ** 2;
      sum_1 += 1.0;
      sum_f += omega2;
      sum_ff += omega2 * omega2;
      sum_g += table_value[SupplyGain][i] ** 2;
      sum_gf += table_value[SupplyGain][i] ** 2 * omega2;
    end
    det = sum_1 * sum_ff - sum_f * sum_f;
    flat2 = (sum_g * sum_ff - sum_f * sum_gf) / det;
    tau2 = (sum_1 * sum_gf - sum_f * sum_g) / det;
    psr_flat = flat2 > 0.0 ? $sqrt(flat2) : 0.0;
    psr_tau = tau2 > 0.0 ? $sqrt(tau2) : 0.0;
  endtask

  // Channel enables pass latches that are open only in hold
  logic [3:0] ch_en_held = '0;
  always @(negedge clk) #1 ch_en_held = ch_en;

  // Source of plate a: the selected input, or vref while calibrating
  function automatic real plate_source();
    case (1'b1)
      ch_en_held[0]: return pad0;
      ch_en_held[1]: return pad1;
      ch_en_held[2]: return pad2;
      ch_en_held[3]: return pad3;
      default: return v_track;
    endcase
  endfunction

  initial begin
    v_track = 0.6;
    v_inn_hold = 0.3;
    v_inn_track = 0.3;
    out = 0.6;
    kick = 0.0;
    tracking = 1'b0;
    holding = 1'b0;
    cmp = 1'bx;
  end

  // Track: plate a follows its source through the track network, one exact step for a ramp
  always @(posedge clk) begin : track
    real source_before, source_after, tau, slope, decay;
    if (!cal_hold) begin
      holding = 1'b0;
      tracking = 1'b1;
      kick = 0.0;

      // Park the output through Cls: inn returns to vcm + Vos and carries Cls with it
      v_inn_track = v_inn_hold;
      out = vref + (vcm + amp_offset(trim) - v_inn_track) * (1.0 + c_inn_side() / c_ls);

      // Put vref on plate a while calibrating; it has settled long before the sample
      if (cal) begin
        v_track = vref;
      end else begin
        // Read the inputs between the bench's updates, which fall on multiples of StepNs
        #(StepNs / 2.0);
        source_before = plate_source();
        while (clk) begin
          #(StepNs);
          source_after = plate_source();
          tau = track_tau(v_track) * 1e9;
          slope = (source_after - source_before) / StepNs;
          decay = $exp(-StepNs / tau);
          v_track = source_after - slope * tau + (v_track - source_before + slope * tau) * decay;
          source_before = source_after;
        end
      end
    end
  end

  // Sample: S_bp opens on the early phase, before the switch, so plate a's later moves are lost
  always @(negedge clk) begin : sample
    if (tracking) begin
      tracking  = 1'b0;
      v_sampled = cal ? vref : v_track;
      charge_x  = sampled_charge(v_sampled);
    end
  end

  // Hold: the amplifier slews and settles to the charge-balance level. A hold that
  // runs on through a skipped track starts again here with the new trim code.
  always @(negedge clk) begin : hold
    real offset;
    #(1.0 - StepNs / 4.0);
    offset = amp_offset(trim);
    v_final = held_output(charge_x, v_inn_track, offset);
    v_inn_hold = vcm + offset - (v_final - table_value[Grid][2]) / at_level(OpenLoopGain, v_final);
    v_start = out;
    hold_started_at = $realtime;
    slew = (v_final > v_start ? slew_up : slew_down) * 1e-9;
    settle_tau = 1e9 / (2.0 * Pi * at_level(UnityGain, v_final));
    linear_from = ($abs(v_final - v_start) > slew * settle_tau) ?
        ($abs(v_final - v_start) - slew * settle_tau) / slew : 0.0;
    holding = 1'b1;
  end

  // Drive out in hold: slewing, then one pole, then the kick and the supply ripple
  always begin : settle
    real elapsed, direction, ripple, ripple_before;
    ripple_before = 0.0;
    forever begin
      #(SettleNs);
      ripple = vdd - vdd_nominal;
      if (holding) begin
        elapsed = $realtime - hold_started_at;
        direction = v_final > v_start ? 1.0 : -1.0;
        if (linear_from == 0.0) out = v_final + (v_start - v_final) * $exp(-elapsed / settle_tau);
        else if (elapsed < linear_from) out = v_start + direction * slew * elapsed;
        else out = v_final - direction * slew * settle_tau * $exp(-(elapsed - linear_from) / settle_tau);
        out += kick * $exp(-($realtime - kicked_at) / settle_tau)
             + psr_flat * ripple + psr_tau * (ripple - ripple_before) / (SettleNs * 1e-9);
      end
      ripple_before = ripple;
    end
  end

  // Strobe: the comparator decides in the middle of a long hold and kicks out
  always @(posedge clk) begin : strobe
    real difference;
    if (cal_hold && strobe_en) begin
      difference = (swap ? (vref - out) : (out - vref)) + cmp_offset;
      kick = cmp_kick;
      kicked_at = $realtime;
      #(cmp_delay * 1e9);
      cmp = (difference > 0.0);
    end
  end

  // Held offset at a code, with the memory of Cls settled: what calibration balances
  function automatic real held_offset(input logic [6:0] code);
    real offset;
    offset = amp_offset(code);
    return held_output(sampled_charge(vref), vcm + offset, offset) - vref;
  endfunction

endmodule
