// Real-number model of the differential ring VCO.
`timescale 1ps / 1fs

module vco #(
  // FIT CONDITIONS
  parameter real TEMP_FIT = 27.0,               // C
  parameter real VDD_FIT = 1.2,                 // V

  // CONTROL DEVICE
  parameter real V_THRESHOLD = 0.203,           // V
  parameter real SLOPE_FACTOR = 1.10,
  parameter real R_DEGENERATION = 18.6e3,       // Ohm
  parameter real I_SPECIFIC = 8.9e-6,           // A
  parameter real I_HEADROOM = 26.1e-6,          // A
  parameter real HEADROOM_SHARPNESS = 16.0,

  // ONE-WAY MIRROR, SINK AND REPLICA
  parameter real V_REFERENCE = 0.264,           // V, gate of the copy device
  parameter real KNEE = 0.126e-6,               // A
  parameter real I_FLOOR_TAIL = 23.9e-6,        // A
  parameter real TAIL_GAIN = 142.1e-6,          // A at 10 uA of difference
  parameter real GAIN_EXPONENT = 0.925,

  // SWING
  parameter real V_LOAD_THRESHOLD = 0.2,        // V
  parameter real SWING_TERM = 0.3,              // V at 100 uA of tail current
  parameter real SWING_EXPONENT = 0.355,

  // DELAY
  parameter real C_NODE = 14.6e-15,             // F
  parameter real C_SWING = 13.6e-15,            // F/V
  parameter real T_OFFSET = 0.0,                // s

  // SUPPLY AND TEMPERATURE
  parameter real CURRENT_SUPPLY = 0.0,          // 1/V
  parameter real CURRENT_TEMP = 0.0,            // 1/K
  parameter real SWING_SUPPLY = 0.0,            // V/V
  parameter real SWING_TEMP = 0.0,              // V/K

  // Below this supply the replica loop cannot bias the ring, so the clock is held low.
  parameter real VDD_RUN = 0.9                  // V
) (
  input  real  vctrl,                           // V
  input  real  vdd,                             // V
  input  real  temp,                            // C
  output logic clk,
  output real  frequency                        // Hz, 0 while held
);

  localparam int STAGES = 4;
  localparam real BOLTZMANN_OVER_CHARGE = 8.617333262e-5;
  localparam real DIFFERENCE_UNIT = 10e-6;
  localparam real SWING_UNIT = 100e-6;
  localparam real POLL = 100.0;                 // ps between supply checks while held

  // CONTROL DEVICE
  // Gate voltage for a drain current, EKV in forward saturation with the source on the degeneration resistor
  function automatic real gate_voltage(input real current);
    real ut;
    ut = BOLTZMANN_OVER_CHARGE * (TEMP_FIT + 273.15);
    return V_THRESHOLD + SLOPE_FACTOR * (current * R_DEGENERATION
           + 2.0 * ut * $ln($exp($sqrt(current / I_SPECIFIC)) - 1.0));
  endfunction

  function automatic real control_current(input real control);
    real low, high, middle, unlimited;
    low = $ln(1e-15);
    high = $ln(1e-2);
    for (int step = 0; step < 70; step++) begin
      middle = 0.5 * (low + high);
      if (gate_voltage($exp(middle)) < control) low = middle;
      else high = middle;
    end
    unlimited = $exp(0.5 * (low + high));
    return unlimited / $pow(1.0 + $pow(unlimited / I_HEADROOM, HEADROOM_SHARPNESS), 1.0 / HEADROOM_SHARPNESS);
  endfunction

  // The copy's current depends on the parameters alone, so it is solved once at elaboration.
  localparam real COPY_CURRENT = control_current(V_REFERENCE);

  // TAIL CURRENT
  // The one-way mirror passes the control current less the copy's, turning on as a hyperbola of width KNEE.
  function automatic real one_way(input real x, input real width);
    return 0.5 * (x + $sqrt(x * x + 4.0 * width * width));
  endfunction

  function automatic real tail_current(input real control);
    real difference;
    difference = one_way(control_current(control) - COPY_CURRENT, KNEE);
    return I_FLOOR_TAIL + TAIL_GAIN * $pow(difference / DIFFERENCE_UNIT, GAIN_EXPONENT);
  endfunction

  // RING
  // Each stage delays by (C_NODE + C_SWING Vsw) Vsw / Itail + T_OFFSET, and one period holds 2N stage delays.
  function automatic real ring_frequency(input real control, input real supply, input real celsius);
    real base, tail, swing;
    base = tail_current(control);
    tail = base * $exp(CURRENT_SUPPLY * (supply - VDD_FIT) + CURRENT_TEMP * (celsius - TEMP_FIT));
    swing = V_LOAD_THRESHOLD + SWING_TERM * $pow(base / SWING_UNIT, SWING_EXPONENT)
            + SWING_SUPPLY * (supply - VDD_FIT) + SWING_TEMP * (celsius - TEMP_FIT);
    return 1.0 / (2.0 * STAGES * ((C_NODE + C_SWING * swing) * swing / tail + T_OFFSET));
  endfunction

  // CLOCK
  // Each half period takes the frequency of the inputs at its start.
  initial begin
    clk = 1'b0;
    frequency = 0.0;
  end

  always begin
    if (vdd < VDD_RUN) begin
      clk = 1'b0;
      frequency = 0.0;
      #(POLL);
    end else begin
      frequency = ring_frequency(vctrl, vdd, temp);
      #(0.5e12 / frequency) clk = ~clk;
    end
  end

endmodule
