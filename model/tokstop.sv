`timescale 1ps/1fs

module tokstop #(
  parameter real C_DETECTOR = 2e-12,
  parameter real R_DETECTOR = 20.0,
  parameter real OFFSET_LOW = 0.0,
  parameter real OFFSET_HIGH = 0.0
) (
  input real iin,
  input logic [5:0] code_l,
  input logic [5:0] code_u,
  output logic stop1,
  output logic stop2,
  output logic stop3
);

  localparam real DT = 1.0;
  localparam int TABLE_SIZE = 4096;

  // parameters of the corner, from model/fit.py
  real tia_c_in, tia_c_fixed, tia_tau, tia_r_f, tia_v_in0, tia_v_out0;
  real pa_coupling, pa_tau_hp, pa_b1, pa_b2, pa_a1, pa_a2;
  real pa1_tau1, pa1_tau2, pa1_tau_z, pa2_tau1, pa2_tau2, pa2_tau_z;
  real dac_gain[0:1], dac_tau_hp[0:1], dac_lsb[0:1];
  real cmp_switch_p[0:1], cmp_switch_n[0:1];
  real cmp_tau1[0:3], cmp_tau2[0:3], cmp_tau3[0:3], cmp_delay[0:3];
  int tab_first[0:15], tab_count[0:15];
  real tab_x[0:TABLE_SIZE-1], tab_y[0:TABLE_SIZE-1];

  localparam int TIA_AMP = 0, TIA_CLAMP = 1, PA_STAGE1 = 2, PA_STAGE2 = 3;
  localparam int CMP_STAGE1 = 4, CMP_STAGE2 = 6, CMP_STAGE3P = 8, CMP_STAGE3N = 10, TIA_MILLER = 12;

  initial begin
`include "tokstop_params.svh"
  end

  // linear interpolation, clamped at the ends; the search starts where the last one ended
  int tab_last[0:15];

  function automatic real lookup(input int which, input real x);
    int low, first, last;
    first = tab_first[which];
    last = first + tab_count[which] - 1;
    if (x <= tab_x[first]) return tab_y[first];
    if (x >= tab_x[last]) return tab_y[last];
    low = tab_last[which];
    if (low < first || low >= last) low = first;
    while (tab_x[low] > x) low = low - 1;
    while (tab_x[low + 1] < x) low = low + 1;
    tab_last[which] = low;
    return tab_y[low] + (tab_y[low + 1] - tab_y[low]) * (x - tab_x[low]) / (tab_x[low + 1] - tab_x[low]);
  endfunction

  // first-order lag over one step, exact for an input held over the step; decay = exp(-DT / tau)
  function automatic real lag(input real state, input real target, input real decay);
    return target + (state - target) * decay;
  endfunction

  real tia_decay, pa_decay_hp, pa1_decay1, pa1_decay2, pa2_decay1, pa2_decay2;
  real dac_decay_hp[0:1], cmp_decay1[0:3], cmp_decay2[0:3], cmp_decay3[0:3];

  // state
  real v_detector, v_in, v_out;
  real shape_z1, shape_z2, hp_pa, pa1_w, pa1_y, pa2_w, pa2_y;
  real hp_dac[0:1], vc[0:1];
  real a1[0:3], a2[0:3], o3[0:3];
  logic started = 0;

  task automatic rest();
    tia_decay = $exp(-DT / tia_tau);
    pa_decay_hp = $exp(-DT / pa_tau_hp);
    pa1_decay1 = $exp(-DT / pa1_tau1);
    pa1_decay2 = $exp(-DT / pa1_tau2);
    pa2_decay1 = $exp(-DT / pa2_tau1);
    pa2_decay2 = $exp(-DT / pa2_tau2);
    for (int index = 0; index < 4; index++) begin
      cmp_decay1[index] = $exp(-DT / cmp_tau1[index]);
      cmp_decay2[index] = $exp(-DT / cmp_tau2[index]);
      cmp_decay3[index] = $exp(-DT / cmp_tau3[index]);
      if (index < 2) dac_decay_hp[index] = $exp(-DT / dac_tau_hp[index]);
    end
    v_detector = tia_v_in0;
    v_in = tia_v_in0;
    v_out = tia_v_out0;
    hp_pa = 0.0;
    pa1_w = lookup(PA_STAGE1, 0.0);
    pa1_y = pa1_w;
    pa2_w = lookup(PA_STAGE2, pa1_y);
    pa2_y = pa2_w;
    shape_z1 = 0.0;
    shape_z2 = 0.0;
    for (int side = 0; side < 2; side++) begin
      hp_dac[side] = pa2_y;
      vc[side] = -threshold(side);
      for (int path = 0; path < 2; path++) begin
        a1[2 * side + path] = lookup(CMP_STAGE1 + side, vc[side] - offset(side));
        a2[2 * side + path] = lookup(CMP_STAGE2 + side, a1[2 * side + path]);
        o3[2 * side + path] = lookup((path == 0 ? CMP_STAGE3P : CMP_STAGE3N) + side, a2[2 * side + path]);
      end
    end
    stop1 = o3[0] > cmp_switch_p[0];
    stop3 = o3[1] > cmp_switch_n[0];
    stop2 = o3[2] > cmp_switch_p[1];
  endtask

  function automatic real threshold(input int side);
    return (side == 0 ? code_l : code_u) * dac_lsb[side];
  endfunction

  function automatic real offset(input int side);
    return side == 0 ? OFFSET_LOW : OFFSET_HIGH;
  endfunction

  // time since a level was crossed within the last step
  function automatic real since(input real previous, input real present, input real level);
    return (present - level) / (present - previous) * DT;
  endfunction

  initial begin
    #0 rest();
    started = 1;
  end

  always #(DT) if (started) step();

  task automatic step();
    real i_feedback, i_detector, i_clamp, c_in, x_in, shaped, gate, u, pa1_in, pa2_in, previous;
    int path_index;

    // tia: detector node, input node, amplifier output (tia deck: dc sweep, ac, echo recovery)
    i_detector = (v_detector - v_in) / R_DETECTOR;
    i_feedback = (v_in - v_out) / tia_r_f;
    i_clamp = lookup(TIA_CLAMP, v_in);
    v_detector = v_detector + DT * 1e-12 * (iin - i_detector) / C_DETECTOR;
    // the miller part of the input capacitance goes with the amplifier's own gain, so it leaves in overload
    c_in = tia_c_fixed + (tia_c_in - tia_c_fixed) * lookup(TIA_MILLER, v_in);
    v_in = v_in + DT * 1e-12 * (i_detector - i_feedback - i_clamp) / c_in;
    v_out = lag(v_out, lookup(TIA_AMP, v_in), tia_decay);

    // coupling: the dummy tia's own motion as a biquad on the signal, then the high-pass (tia deck, ac)
    x_in = tia_v_out0 - v_out;
    shaped = shape_z1 + pa_b1 * shape_z2 + pa_b2 * (x_in - shape_z1 - pa_a1 * shape_z2) / pa_a2;
    shape_z2 = shape_z2 + DT * (x_in - shape_z1 - pa_a1 * shape_z2) / pa_a2;
    shape_z1 = shape_z1 + DT * shape_z2;
    hp_pa = lag(hp_pa, shaped, pa_decay_hp);
    gate = pa_coupling * (shaped - hp_pa);

    // post-amp: each stage its static law into its poles and zero (post-amp deck: steps, ac)
    pa1_in = lookup(PA_STAGE1, gate);
    pa1_y = lag(pa1_y, pa1_w + pa1_tau_z / pa1_tau1 * (pa1_in - pa1_w), pa1_decay2);
    pa1_w = lag(pa1_w, pa1_in, pa1_decay1);
    pa2_in = lookup(PA_STAGE2, pa1_y);
    pa2_y = lag(pa2_y, pa2_w + pa2_tau_z / pa2_tau1 * (pa2_in - pa2_w), pa2_decay2);
    pa2_w = lag(pa2_w, pa2_in, pa2_decay1);

    // threshold networks (post-amp deck, ac), then each comparator output's path through the stage laws
    // (comparator deck: dc sweeps, ramps)
    for (int side = 0; side < 2; side++) begin
      hp_dac[side] = lag(hp_dac[side], pa2_y, dac_decay_hp[side]);
      vc[side] = dac_gain[side] * (pa2_y - hp_dac[side]) - threshold(side);
      u = vc[side] - offset(side);
      for (int path = 0; path < 2; path++) begin
        path_index = 2 * side + path;
        a1[path_index] = lag(a1[path_index], lookup(CMP_STAGE1 + side, u), cmp_decay1[path_index]);
        a2[path_index] = lag(a2[path_index], lookup(CMP_STAGE2 + side, a1[path_index]), cmp_decay2[path_index]);
        previous = o3[path_index];
        o3[path_index] = lag(o3[path_index], lookup((path == 0 ? CMP_STAGE3P : CMP_STAGE3N) + side, a2[path_index]),
          cmp_decay3[path_index]);
        decide(path_index, previous, path == 0 ? cmp_switch_p[side] : cmp_switch_n[side]);
      end
    end
  endtask

  // an output switches a fixed delay after its stage 3 crosses the output inverter's level
  task automatic decide(input int path_index, input real previous, input real level);
    real delay;
    logic value;
    if ((previous <= level) == (o3[path_index] <= level)) return;
    value = o3[path_index] > level;
    delay = cmp_delay[path_index] - since(previous, o3[path_index], level);
    case (path_index)
      0: stop1 <= #(delay) value;
      1: stop3 <= #(delay) value;
      2: stop2 <= #(delay) value;
      default: ;
    endcase
  endtask

endmodule
