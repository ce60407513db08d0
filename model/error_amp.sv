// Holder error amplifier as its measured output current i(out, ve) into the capacitance of
// its output node, C dve/dt = i. The dc gain Gd and the output limits follow from i; C comes
// from the pole at the rest point. Its tail current lets ve rise at volts a microsecond during
// a pulse, and the slow fall afterwards is the small-signal pole, so a gain with one pole
// would hold ve far too low in a pulse.

`include "parameter.svh"

module error_amp (
  input  logic tick,
  input  real  out,
  output real  ve
);
  real capacitance, rest_current, current, conductance;

  surface #(.OPTION("amp_surface")) output_current (.x(out), .y(ve), .z(current), .slope_y(conductance));

  initial begin
    `MODEL_PARAMETER("amp_capacitance", capacitance)
    `MODEL_PARAMETER("amp_rest_current", rest_current)
    `MODEL_PARAMETER("ve_rest", ve)
  end

  // backward Euler on the local conductance, which is large where the output saturates
  always @(posedge tick)
    ve <= ve + `MODEL_STEP * (current - rest_current) / (capacitance - `MODEL_STEP * (conductance < 0.0 ? conductance : 0.0));
endmodule
