// Behavioural model of the kiesipm channel, continuous time only.
`include "disciplines.vams"

module kiesipm(in, vtrim, vref_t, vref_e, vth_t, vth_e, out_t, out_e, tout, eout, vdd12, vss);
  inout in, vtrim;
  input vref_t, vref_e, vth_t, vth_e, vdd12, vss;
  output out_t, out_e, tout, eout;
  electrical in, vtrim, vref_t, vref_e, vth_t, vth_e, out_t, out_e, tout, eout, vdd12, vss;
  electrical node, trim, timing1, timing2, energy1, energy2, restore, state_t, state_e;

  // INPUT IMPEDANCE
  parameter real r_in = 9.0 from (0:inf);           // ohm, plateau of the regulated input
  parameter real l_loop = 0.3u from (0:inf);        // H, rise of the loop below the plateau
  parameter real l_series = 10n from [0:inf);       // H, rise above the plateau

  // TIMING BRANCH
  parameter real gain_t = 17k from (0:inf);         // ohm, timing transimpedance
  parameter real tau_t1 = 10n from (0:inf);         // s
  parameter real tau_t2 = 5n from (0:inf);          // s
  parameter real swing_t = 0.35 from (0:inf);       // V, timing output range above vref_t
  parameter real knee_t = 3 from [1:inf);           // sharpness of the timing limit

  // ENERGY BRANCH
  parameter real gain_e = 700 from (0:inf);         // ohm, energy transimpedance in band
  parameter real tau_e = 49n from (0:inf);          // s, RE CE
  parameter real tau_m = 3n from (0:inf);           // s, mirror and TIA bandwidth
  parameter real tau_ac = 1.5u from (0:inf);        // s, Rdc C_ac
  parameter real swing_e = 0.88 from (0:inf);       // V, energy output range above vref_e
  parameter real knee_e = 10 from [1:inf);          // sharpness of the energy compression

  // DISCRIMINATORS
  parameter real hyst_t = 1.5m from (0:inf);        // V
  parameter real hyst_e = 1.5m from (0:inf);        // V
  parameter real tau_comp = 2n from (0:inf);        // s, comparator delay

  branch (in, node) series;
  branch (node, trim) plateau, loop;

  real current, timing, energy, target_t, target_e;

  analog function real clip;
    input x, swing, knee;
    real x, swing, knee;
    clip = x / pow(1 + pow(abs(x) / swing, knee), 1 / knee);
  endfunction

  analog begin
    // INPUT IMPEDANCE
    // r_in parallel with l_loop, then l_series; the pin current is the series branch's. It
    // returns to vss through an internal node held at the trim voltage, so the vtrim pin draws
    // no current, as the chip's does.
    V(trim, vss) <+ V(vtrim, vss);
    V(series) <+ l_series * ddt(I(series));
    I(plateau) <+ V(plateau) / r_in;
    V(loop) <+ l_loop * ddt(I(loop));
    current = I(series);

    // TIMING BRANCH
    I(timing1) <+ V(timing1) - gain_t * current + tau_t1 * ddt(V(timing1));
    I(timing2) <+ V(timing2) - V(timing1) + tau_t2 * ddt(V(timing2));
    timing = clip(V(timing2), swing_t, knee_t);
    V(tout, vss) <+ V(vref_t, vss) + timing;

    // ENERGY BRANCH
    // The AC coupling is the difference between the shaped signal and its slow average.
    I(energy1) <+ V(energy1) - gain_e * current + tau_m * ddt(V(energy1));
    I(energy2) <+ V(energy2) - V(energy1) + tau_e * ddt(V(energy2));
    I(restore) <+ V(restore) - V(energy2) + tau_ac * ddt(V(restore));
    energy = clip(V(energy2) - V(restore), swing_e, knee_e);
    V(eout, vss) <+ V(vref_e, vss) + energy;

    // DISCRIMINATORS
    // The state leans its own threshold by the hysteresis; a tanh width of an eighth of it keeps
    // the state bistable.
    target_t = 0.5 * (1 + tanh((V(tout, vth_t) + hyst_t * (V(state_t) - 0.5)) / (hyst_t / 8)));
    target_e = 0.5 * (1 + tanh((V(eout, vth_e) + hyst_e * (V(state_e) - 0.5)) / (hyst_e / 8)));
    I(state_t) <+ V(state_t) - target_t + tau_comp * ddt(V(state_t));
    I(state_e) <+ V(state_e) - target_e + tau_comp * ddt(V(state_e));
    V(out_t, vss) <+ V(vdd12, vss) * V(state_t);
    V(out_e, vss) <+ V(vdd12, vss) * V(state_e);
  end
endmodule
