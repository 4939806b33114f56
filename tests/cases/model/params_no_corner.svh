// A parameter file whose header names no corner, for the test that it is refused.
// Parameters of model/vco.sv, written by hand.
`define VCO_PARAMETERS \
  .TEMP_FIT(27), \
  .VDD_FIT(1.2)
