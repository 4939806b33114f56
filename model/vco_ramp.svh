// Supply-ramp record of the VCO model, included in a bench module that drives vdd and reads clk.

localparam real RAMP_STEP = 50.0;               // ps between supply updates
localparam real RIPPLE = 0.015;                 // V, peak
localparam real RIPPLE_FREQUENCY = 20e6;        // Hz

// A slow ramp from low to high volts with a ripple on it, each period read on its own.
task automatic ramp_record(input real low, input real high, input real microseconds,
                           output real slowest, output real fastest);
  realtime start, last_edge;
  real hertz;
  vdd = low;
  repeat (4) @(posedge clk);
  slowest = 1e30;
  fastest = 0.0;
  start = $realtime;
  fork
    begin
      while ($realtime - start < microseconds * 1e6) begin
        vdd = low + (high - low) * ($realtime - start) / (microseconds * 1e6)
              + RIPPLE * $sin(2.0 * 3.14159265358979 * RIPPLE_FREQUENCY * ($realtime - start) * 1e-12);
        #(RAMP_STEP);
      end
    end
    begin
      @(posedge clk);
      last_edge = $realtime;
      while ($realtime - start < microseconds * 1e6) begin
        @(posedge clk);
        hertz = 1e12 / ($realtime - last_edge);
        last_edge = $realtime;
        if (hertz < slowest) slowest = hertz;
        if (hertz > fastest) fastest = hertz;
      end
    end
  join
endtask
