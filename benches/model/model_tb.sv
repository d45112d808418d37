// seccds model run against one transistor conversion

`timescale 1ns / 1ps

`include "model_parameters.svh"

module model_tb;

  `include "model_harness.svh"

  real        va, vb, step_z;
  real        level_first, level_second, level_after;
  real        charge = 0.0;
  realtime    start = 0;

  // Stop a run that never converts
  initial begin
    #20ms;
    $display("error: no conversion finished in 20 ms");
    $finish;
  end

  // Move the pin with the stimulator's phases
  always @(posedge stim) if (busy === 1'b1) vin = level_first;
  always @(posedge phase) if (busy === 1'b1) vin = level_second;
  always @(negedge stim) if (busy === 1'b1) vin = level_after;

  // Integrate the supply current over each conversion
  always #(100ns) if (busy) charge = charge + idd * 100e-9;
  always @(posedge busy) begin
    start = $realtime;
    charge = 0.0;
  end

  // Start one conversion in the given mode
  task automatic convert(input bit impedance);
    zmode = impedance;
    #(4 * HALF);
    trig = 1'b1;
    #5us trig = 1'b0;
  endtask

  initial begin
    int window_clocks;
    if (!$value$plusargs("va=%f", va) || !$value$plusargs("vb=%f", vb)
        || !$value$plusargs("vref=%f", vref) || !$value$plusargs("window=%d", window_clocks)
        || !$value$plusargs("step_z=%f", step_z)) begin
      $display("error: the run needs +va, +vb, +vref, +window and +step_z");
      $finish;
    end
    window = window_clocks;
    vin = va;
    $display("model run: va %.6f V, vb %.6f V, vref %.6f V, window %0d", va, vb, vref, window_clocks);

    // Start as the transistor harness does
    #30us rst_n = 1'b1;
    #10us en = 1'b1;
    #270us;

    // Convert the transistors' pin levels in the charge-balance mode
    level_first = va;
    level_second = va;
    level_after = vb;
    trig = 1'b1;
    #5us trig = 1'b0;
    @(negedge valid);
    $display("vout_valid = %.9f", vout);
    $display("expected_vout = %.9f", model.expected_reading(va, vb, vb, vref, 1'b0));
    @(negedge busy);
    $display("idd_ua = %.6f", charge / (($realtime - start) * 1e-9) * 1e6);

    // Probe step_z about VREF in the impedance mode, the pin back at VREF after it
    vin = vref;
    level_first = vref - 0.5 * step_z;
    level_second = vref + 0.5 * step_z;
    level_after = vref;
    $display("impedance run: %.6f V, then %.6f V", level_first, level_second);
    convert(1'b1);
    @(negedge valid);
    $display("vout_valid_z = %.9f", vout);
    $display("expected_vout_z = %.9f", model.expected_reading(level_first, level_second, vref, vref, 1'b1));
    @(negedge busy);
    $display("violations = %0d", model.violations);
    $finish;
  end

endmodule
