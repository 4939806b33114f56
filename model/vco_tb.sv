// Self-checking testbench of the VCO model.
`timescale 1ps / 1fs
`include "vco_params_tt.svh"

module vco_tb;

  localparam int PERIODS = 20;
  localparam real TOLERANCE = 1e-4;             // relative, far below any error of a law
  localparam real RAMP_US = 20.0;

  // KNOWN ANSWER
  // The control sits far below the reference, so the tail carries its floor of 100 uA and the swing is
  // 0.35 + 0.1 V. With 20 fF a stage delays 450 ps / 1, that is 90 ps, and the period is 8 delays, 720 ps.
  localparam real KNOWN_PERIOD = 720.0;         // ps

  real known_vctrl = 0.2, known_vdd = 1.2, known_temp = 27.0, known_frequency;
  logic known_clk;

  vco #(
    .V_REFERENCE(0.85), .KNEE(1e-12), .I_FLOOR_TAIL(100e-6), .V_LOAD_THRESHOLD(0.35), .SWING_TERM(0.1),
    .C_NODE(20e-15), .C_SWING(0.0), .T_OFFSET(0.0), .CURRENT_SUPPLY(0.1), .CURRENT_TEMP(-1e-3)
  ) known (.vctrl(known_vctrl), .vdd(known_vdd), .temp(known_temp), .clk(known_clk), .frequency(known_frequency));

  // FITTED AT THE TYPICAL CORNER
  real vctrl = 0.2, vdd = 1.2, temp = 27.0, frequency;
  logic clk;

  vco #(`VCO_PARAMETERS) fitted (.vctrl(vctrl), .vdd(vdd), .temp(temp), .clk(clk), .frequency(frequency));

  int failures = 0;

  `include "vco_ramp.svh"

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end else $display("pass %s", what);
  endtask

  task automatic rising_edge(input bit of_fitted);
    if (of_fitted) @(posedge clk);
    else @(posedge known_clk);
  endtask

  task automatic period_of(input bit of_fitted, output real picoseconds);
    realtime first;
    repeat (2) rising_edge(of_fitted);
    first = $realtime;
    repeat (PERIODS) rising_edge(of_fitted);
    picoseconds = ($realtime - first) / PERIODS;
  endtask

  function automatic bit near(input real value, input real expected);
    return value > expected * (1.0 - TOLERANCE) && value < expected * (1.0 + TOLERANCE);
  endfunction

  // NO UNKNOWN OUTPUT
  initial begin
    #0;
    check("clocks known at time zero", !$isunknown(known_clk) && !$isunknown(clk));
  end

  always @(known_clk or clk) begin
    if ($isunknown(known_clk) || $isunknown(clk)) begin
      failures++;
      $display("FAIL unknown clock at %0t", $realtime);
    end
  end

  initial begin
    real period, previous, low, high, slowest, fastest, hertz, target_control;
    bit rising;

    // START FROM TIME ZERO
    @(posedge known_clk);
    check($sformatf("first rising edge at half a period (%.3f ps)", $realtime), near($realtime, KNOWN_PERIOD / 2));

    // KNOWN ANSWERS
    period_of(1'b0, period);
    check($sformatf("known period %.4f ps against %.4f ps", period, KNOWN_PERIOD), near(period, KNOWN_PERIOD));
    known_vdd = 1.3;
    period_of(1'b0, period);
    check($sformatf("supply step to 1.3 V: period %.4f ps", period), near(period, KNOWN_PERIOD / $exp(0.01)));
    known_vdd = 1.2;
    known_temp = 37.0;
    period_of(1'b0, period);
    check($sformatf("10 K warmer: period %.4f ps", period), near(period, KNOWN_PERIOD / $exp(-0.01)));
    known_temp = 27.0;
    known_vdd = 0.5;
    #(10 * KNOWN_PERIOD);
    check("clock held low below the run supply", known_clk === 1'b0 && known_frequency == 0.0);
    fork
      begin
        @(posedge known_clk);
        check("no edge while held", 1'b0);
      end
      #(10 * KNOWN_PERIOD);
    join_any
    disable fork;
    known_vdd = 1.2;
    period_of(1'b0, period);
    check("clock restarts when the supply returns", near(period, KNOWN_PERIOD));

    // TUNING
    rising = 1'b1;
    previous = 0.0;
    for (int step = 0; step <= 26; step++) begin
      vctrl = 0.2 + 0.025 * step;
      period_of(1'b1, period);
      hertz = 1e12 / period;
      $display("tuning %.3f V %.4f GHz", vctrl, hertz / 1e9);
      if (hertz <= previous) rising = 1'b0;
      previous = hertz;
    end
    check("frequency rises with control over 0.2 to 0.85 V", rising);
    check("range of the typical fit spans 0.8 to 1.6 GHz", previous > 1.6e9);

    // CONTROL FOR 1.2 GHZ
    low = 0.2;
    high = 0.85;
    repeat (24) begin
      vctrl = 0.5 * (low + high);
      period_of(1'b1, period);
      if (1e12 / period < 1.2e9) low = vctrl;
      else high = vctrl;
    end
    target_control = 0.5 * (low + high);
    vctrl = target_control;
    period_of(1'b1, period);
    check($sformatf("1.2 GHz found at %.4f V", vctrl), 1e12 / period > 1.1988e9 && 1e12 / period < 1.2012e9);

    // SUPPLY RAMP
    ramp_record(1.08, 1.32, RAMP_US, slowest, fastest);
    $display("ramp record: %.1f us from 1.08 to 1.32 V with %.0f mV peak at %.0f MHz, control %.4f V: %.4f to %.4f GHz, deviation %.3f %%",
             RAMP_US, 1e3 * RIPPLE, RIPPLE_FREQUENCY / 1e6, target_control, slowest / 1e9, fastest / 1e9,
             100.0 * (fastest - slowest) / 1.2e9);
    check("ramp deviation under the 3% supply limit", (fastest - slowest) / 1.2e9 < 0.03);

    if (failures == 0) $display("MODEL TEST PASS");
    else $fatal(1, "MODEL TEST FAIL: %0d checks", failures);
    $finish;
  end

endmodule
