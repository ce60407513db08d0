// The model's buffer on steps of ve: 2 mV up at 10 us, 60 mV more at 50 us, 120 mV down at
// 80 us. Writes "time ve vl vf" every step to +trace.

`include "parameter.svh"

`timescale 1ns / 1ps

module buffer_steps_tb;
  logic tick = 1'b0;
  real ve, vl, vf, sink_current;
  reg [8*512-1:0] trace_path;
  integer trace;

  buffer holder (.tick(tick), .ve(ve), .vl(vl), .vf(vf), .sink_current(sink_current));

  initial begin
    real now;
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "missing +trace");
    trace = $fopen(trace_path, "w");
    for (integer count = 0; count < 20000; count++) begin
      now = count * `MODEL_STEP;
      ve = now < 10e-6 ? 0.3 : (now < 50e-6 ? 0.302 : (now < 80e-6 ? 0.362 : 0.242));
      #2.5 tick = 1'b1;
      #2.5 tick = 1'b0;
      $fwrite(trace, "%.9e %.9e %.9e %.9e\n", now, ve, vl, vf);
    end
    $fclose(trace);
    $finish;
  end
endmodule
