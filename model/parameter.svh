// Model time step and the reading of real parameters from the command line
`ifndef MODEL_PARAMETER_SVH
`define MODEL_PARAMETER_SVH

`define MODEL_STEP 5e-9

// a missing parameter stops the run
`define MODEL_PARAMETER(name, value) \
  if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "missing parameter +%0s", name);

`endif
