// Measurement bench of the VCO model.
`timescale 1ps / 1fs
`include "vco_params.svh"

module vco_measure;

  localparam int SETTLE = 4;                    // periods dropped after a change
  localparam int PERIODS = 20;                  // periods averaged
  localparam int SEARCH_STEPS = 24;

  real vctrl, vdd, temp, frequency;
  logic clk;

  vco #(`VCO_PARAMETERS) dut (.vctrl(vctrl), .vdd(vdd), .temp(temp), .clk(clk), .frequency(frequency));

  real corner_vdd, vdd_lo, vdd_hi, target, ramp_us;
  int count;

  `include "vco_ramp.svh"

  function automatic real argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s", name);
    return value;
  endfunction

  task automatic measure(output real hertz);
    realtime first;
    repeat (SETTLE) @(posedge clk);
    first = $realtime;
    repeat (PERIODS) @(posedge clk);
    hertz = PERIODS * 1e12 / ($realtime - first);
  endtask

  initial begin
    real hertz, low, high, middle, slowest, fastest;
    corner_vdd = argument("vdd");
    temp = argument("temp");
    vdd_lo = argument("vdd_lo");
    vdd_hi = argument("vdd_hi");
    target = argument("target");
    ramp_us = argument("ramp_us");
    if (!$value$plusargs("count=%d", count) || count < 1) $fatal(1, "missing +count");
    vdd = corner_vdd;
    vctrl = argument("control0");

    // CONTROLS
    for (int index = 0; index < count; index++) begin
      vctrl = argument($sformatf("control%0d", index));
      measure(hertz);
      $display("frequency %.6f %.9e", vctrl, hertz);
    end

    // CONTROL FOR THE TARGET
    low = argument("control0");
    high = argument($sformatf("control%0d", count - 1));
    for (int step = 0; step < SEARCH_STEPS; step++) begin
      middle = 0.5 * (low + high);
      vctrl = middle;
      measure(hertz);
      if (hertz < target) low = middle;
      else high = middle;
    end
    vctrl = 0.5 * (low + high);
    measure(hertz);
    $display("target %.6f %.9e", vctrl, hertz);

    // SUPPLY SWEEP
    for (int index = 0; index < 5; index++) begin
      vdd = vdd_lo + index * (vdd_hi - vdd_lo) / 4.0;
      measure(hertz);
      $display("supply %.4f %.9e", vdd, hertz);
    end

    // SUPPLY RAMP
    ramp_record(vdd_lo, vdd_hi, ramp_us, slowest, fastest);
    $display("ramp %.3f %.9e %.9e", ramp_us, slowest, fastest);
    $finish;
  end

endmodule
