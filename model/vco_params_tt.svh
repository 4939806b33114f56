// Copied by make model-params from the model bench's run at tt. Do not edit.
// Parameters of model/vco.sv at corner tt, written by benches/model.py from its block fits.
`define VCO_PARAMETERS \
  .TEMP_FIT(27), \
  .VDD_FIT(1.2), \
  .V_THRESHOLD(0.202787725), \
  .SLOPE_FACTOR(1.1), \
  .R_DEGENERATION(18597.9305), \
  .I_SPECIFIC(8.91250938e-06), \
  .I_HEADROOM(2.60984747e-05), \
  .HEADROOM_SHARPNESS(16), \
  .V_REFERENCE(0.264352406), \
  .KNEE(3.98107171e-08), \
  .I_FLOOR_TAIL(2.38818602e-05), \
  .TAIL_GAIN(0.000140668487), \
  .GAIN_EXPONENT(0.94), \
  .V_LOAD_THRESHOLD(0.307325248), \
  .SWING_TERM(0.224760009), \
  .SWING_EXPONENT(0.355), \
  .C_NODE(1.10935207e-14), \
  .C_SWING(2.56105263e-14), \
  .T_OFFSET(-2.79237513e-12), \
  .CURRENT_SUPPLY(0.0100668989), \
  .CURRENT_TEMP(5.56200113e-06), \
  .SWING_SUPPLY(0.00113497622), \
  .SWING_TEMP(-0.000509096852)
