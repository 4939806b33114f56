// Measurement bench of the VCO model: frequency at given controls, the 1.2 GHz control, a supply sweep and a supply ramp.
`timescale 1ps / 1fs
`include "vco_params.svh"

module vco_measure;

  localparam int SETTLE = 4;                    // periods dropped after a change
  localparam int PERIODS = 20;                  // periods averaged
  localparam int SEARCH_STEPS = 24;
  localparam real RAMP_STEP = 50.0;             // ps between supply updates on the ramp
  localparam real RIPPLE = 0.015;               // V, peak
  localparam real RIPPLE_FREQUENCY = 20e6;      // Hz

  real vctrl, vdd, temp, frequency;
  logic clk;

  vco #(`VCO_PARAMETERS) dut (.vctrl(vctrl), .vdd(vdd), .temp(temp), .clk(clk), .frequency(frequency));

  real corner_vdd, vdd_lo, vdd_hi, target, ramp_us;
  int count;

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
    real hertz, low, high, middle, slowest, fastest, start, phase;
    string name;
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
    // A slow ramp from vdd_lo to vdd_hi with a ripple on it, each period read on its own.
    vdd = vdd_lo;
    measure(hertz);
    slowest = 1e30;
    fastest = 0.0;
    start = $realtime;
    fork
      begin
        while ($realtime - start < ramp_us * 1e6) begin
          phase = ($realtime - start) / (ramp_us * 1e6);
          vdd = vdd_lo + (vdd_hi - vdd_lo) * phase
                + RIPPLE * $sin(2.0 * 3.14159265358979 * RIPPLE_FREQUENCY * ($realtime - start) * 1e-12);
          #(RAMP_STEP);
        end
      end
      begin
        realtime last_edge;
        @(posedge clk);
        last_edge = $realtime;
        while ($realtime - start < ramp_us * 1e6) begin
          @(posedge clk);
          hertz = 1e12 / ($realtime - last_edge);
          last_edge = $realtime;
          if (hertz < slowest) slowest = hertz;
          if (hertz > fastest) fastest = hertz;
        end
      end
    join
    $display("ramp %.3f %.9e %.9e", ramp_us, slowest, fastest);
    $finish;
  end

endmodule
