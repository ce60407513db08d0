// CR-RC^2 shaper as its measured transresistance and four poles, in two second-order
// sections y'' + (w0/Q) y' + w0^2 y = w0^2 x. Three poles are the CR-RC^2; the fourth
// comes from the bandwidth of the two amplifier stages.

`include "parameter.svh"

module section (
  input  logic tick,
  input  real  x,
  output real  y
);
  parameter INDEX = 1;
  real natural, quality, level, speed;
  real phi11, phi12, phi21, phi22, gamma1, gamma2;

  // The section steps exactly for x held over a step: state' = A state + B x, with
  // Phi = exp(A h) and Gamma = (integral of exp(A t) over the step) B, both as series.
  initial begin
    real a21, a22, term11, term12, term21, term22, next11, next12, next21, next22, scale;
    `MODEL_PARAMETER($sformatf("shaper_w%0d", INDEX), natural)
    `MODEL_PARAMETER($sformatf("shaper_q%0d", INDEX), quality)
    a21 = -natural * natural * `MODEL_STEP;
    a22 = -natural / quality * `MODEL_STEP;
    phi11 = 1.0; phi12 = 0.0; phi21 = 0.0; phi22 = 1.0;
    gamma1 = 0.0; gamma2 = 0.0;
    term11 = 1.0; term12 = 0.0; term21 = 0.0; term22 = 1.0;
    for (int k = 1; k <= 24; k++) begin
      // the integral's term k-1 is (A h)^(k-1) h / k!, applied to B = (0, w^2)
      gamma1 += term12 * natural * natural * `MODEL_STEP / k;
      gamma2 += term22 * natural * natural * `MODEL_STEP / k;
      scale = 1.0 / k;
      next11 = term12 * a21 * scale;
      next12 = (term11 * `MODEL_STEP + term12 * a22) * scale;
      next21 = term22 * a21 * scale;
      next22 = (term21 * `MODEL_STEP + term22 * a22) * scale;
      term11 = next11; term12 = next12; term21 = next21; term22 = next22;
      phi11 += term11; phi12 += term12; phi21 += term21; phi22 += term22;
    end
    level = 0.0;
    speed = 0.0;
    y = 0.0;
  end

  always @(posedge tick) begin
    real next_level;
    next_level = phi11 * level + phi12 * speed + gamma1 * x;
    speed = phi21 * level + phi22 * speed + gamma2 * x;
    level = next_level;
    y <= level;
  end
endmodule

module shaper (
  input  logic tick,
  input  real  vg_current,
  output real  out
);
  real transresistance, baseline, drive, middle, shaped;

  section #(.INDEX(1)) first (.tick(tick), .x(drive), .y(middle));
  section #(.INDEX(2)) second (.tick(tick), .x(middle), .y(shaped));

  initial begin
    `MODEL_PARAMETER("shaper_transresistance", transresistance)
    `MODEL_PARAMETER("out_rest", baseline)
    out = baseline;
  end

  always @(vg_current) drive = transresistance * vg_current;
  always @(shaped) out = baseline + shaped;
endmodule
