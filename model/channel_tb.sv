// Channel model on a pulse train. Pulses of +charge start at +first, +pulses1 of them every
// +period1, then +pulses2 every +period2 where given; out is written every +decimate steps
// to +trace under a "time_s out_v" line, until +stop.

`include "parameter.svh"

`timescale 1ns / 1ps

module channel_tb;
  logic tick = 1'b0;
  real charge, first, period1, period2, stop;
  integer pulses1, pulses2, decimate;
  real charge_current, pz_current, sink_current, vg_current;
  real out, ve, vl, vf;
  reg [8*512-1:0] trace_path;
  integer trace;

  csa pole_zero (.tick(tick), .charge_current(charge_current), .vg_current(pz_current));
  shaper filter (.tick(tick), .vg_current(vg_current), .out(out));
  error_amp amplifier (.tick(tick), .out(out), .ve(ve));
  buffer holder (.tick(tick), .ve(ve), .vl(vl), .vf(vf), .sink_current(sink_current));

  // Mo's extra current comes out of vg
  always @(pz_current or sink_current) vg_current = pz_current - sink_current;

  // Each pulse is the bench's 10 ns pulse of 5 ns edges, held a step at a time: nothing at
  // its start, the full height over the next two steps, so each carries the whole charge.
  function integer start_step(input integer index);
    if (index < pulses1) return $rtoi((first + index * period1) / `MODEL_STEP + 0.5);
    if (index < pulses1 + pulses2) return $rtoi((first + pulses1 * period1 + (index - pulses1) * period2) / `MODEL_STEP + 0.5);
    return -1;
  endfunction

  initial begin
    integer count, steps, index, next;
    real height, value;
    `MODEL_PARAMETER("charge", charge)
    `MODEL_PARAMETER("first", first)
    `MODEL_PARAMETER("period1", period1)
    `MODEL_PARAMETER("pulses1", value)
    pulses1 = $rtoi(value);
    `MODEL_PARAMETER("stop", stop)
    `MODEL_PARAMETER("decimate", value)
    decimate = $rtoi(value);
    if (!$value$plusargs("period2=%g", period2)) period2 = 1.0;
    pulses2 = $value$plusargs("pulses2=%g", value) ? $rtoi(value) : 0;
    if (pulses1 < 1 || decimate < 1 || period1 < 20e-9 || period2 < 20e-9) $fatal(1, "no train to run");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "missing +trace");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %0s", trace_path);
    $fwrite(trace, "time_s out_v\n");

    height = charge / 10e-9;
    index = 0;
    next = start_step(0);
    steps = $rtoi(stop / `MODEL_STEP);
    for (count = 0; count <= steps; count++) begin
      charge_current = 0.0;
      if (next >= 0 && count > next) begin
        charge_current = height;
        if (count == next + 2) begin
          index++;
          next = start_step(index);
        end
      end
      #2.5 tick = 1'b1;
      #2.5 tick = 1'b0;
      if (count % decimate == 0) $fwrite(trace, "%.9e %.9e\n", count * `MODEL_STEP, out);
    end
    $fclose(trace);
    $finish;
  end
endmodule
