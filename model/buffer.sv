// Slew-rate-limited buffer of the holder. MP pulls vl up at no more than Idp/C1 and down
// exponentially harder as ve falls; MN pulls vf up exponentially harder as vl rises and down
// at no more than Idn/C2; Mo turns vf into the current that the holder sinks from vg.
//
//   C1 dvl/dt = Idp (1 - exp((vl - ve - Vsg0) / nVT))       tau1 = C1 nVT / Idp
//   C2 dvf/dt = Idn (exp((vl - vf - Vgs0) / nVT') - 1)      tau2 = C2 nVT' / Idn
//
// Both laws have a closed-form solution for inputs held over a step: with x = vl - ve - Vsg0,
// exp(-x/nVT) - 1 decays as exp(-t/tau1), and with z = vl - vf - Vgs0, exp(-z/nVT') - 1
// decays as exp(-t/tau2). MP's gate capacitance moves vl by a share of every change of ve.

`include "parameter.svh"

module buffer (
  input  logic tick,
  input  real  ve,
  output real  vl,
  output real  vf,
  output real  sink_current
);
  real slew_up, slope_p, vsg_rest, coupling;
  real slew_down, slope_n, vgs_rest;
  real ve_rest, ve_last, tau1, tau2, decay1, decay2, sink_rest, sink;

  curve #(.OPTION("mo_curve")) output_device (.x(vf), .y(sink));

  initial begin
    `MODEL_PARAMETER("mp_slew", slew_up)
    `MODEL_PARAMETER("mp_slope", slope_p)
    `MODEL_PARAMETER("mp_coupling", coupling)
    `MODEL_PARAMETER("mn_slew", slew_down)
    `MODEL_PARAMETER("mn_slope", slope_n)
    `MODEL_PARAMETER("ve_rest", ve_rest)
    `MODEL_PARAMETER("vl_rest", vl)
    `MODEL_PARAMETER("vf_rest", vf)
    `MODEL_PARAMETER("sink_rest", sink_rest)
    vsg_rest = vl - ve_rest;
    vgs_rest = vl - vf;
    tau1 = slope_p / slew_up;
    tau2 = slope_n / slew_down;
    decay1 = $exp(-`MODEL_STEP / tau1);
    decay2 = $exp(-`MODEL_STEP / tau2);
    ve_last = ve_rest;
    sink_current = 0.0;
  end

  function real limited_exp(input real argument);
    return $exp(argument > 200.0 ? 200.0 : (argument < -200.0 ? -200.0 : argument));
  endfunction

  always @(posedge tick) begin
    real x, z, next_vl;
    x = vl + coupling * (ve - ve_last) - ve - vsg_rest;
    x = -slope_p * $ln(1.0 + (limited_exp(-x / slope_p) - 1.0) * decay1);
    next_vl = ve + vsg_rest + x;
    z = next_vl - vf - vgs_rest;
    z = -slope_n * $ln(1.0 + (limited_exp(-z / slope_n) - 1.0) * decay2);
    vl <= next_vl;
    vf <= next_vl - vgs_rest - z;
    ve_last = ve;
    sink_current <= sink - sink_rest;
  end
endmodule
