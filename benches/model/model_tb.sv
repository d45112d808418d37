// seccds model run against one transistor conversion

`timescale 1ns / 1ps

`include "model_parameters.svh"

module model_tb;

  `include "model_harness.svh"

  real        va, vb;
  real        charge = 0.0;
  realtime    start = 0;

  // Stop a run that never converts
  initial begin
    #20ms;
    $display("error: no conversion finished in 20 ms");
    $finish;
  end

  // Step the pin while the stimulator runs
  always @(negedge stim) if (busy === 1'b1) vin = vb;

  // Integrate the supply current over the conversion
  always #(100ns) if (busy) charge = charge + idd * 100e-9;
  always @(posedge busy) start = $realtime;

  initial begin
    int window_clocks;
    if (!$value$plusargs("va=%f", va) || !$value$plusargs("vb=%f", vb)
        || !$value$plusargs("vref=%f", vref) || !$value$plusargs("window=%d", window_clocks)) begin
      $display("error: the run needs +va, +vb, +vref and +window");
      $finish;
    end
    window = window_clocks;
    vin = va;
    $display("model run: va %.6f V, vb %.6f V, vref %.6f V, window %0d", va, vb, vref, window_clocks);

    // Start as the transistor harness does
    #30us rst_n = 1'b1;
    #10us en = 1'b1;
    #270us trig = 1'b1;
    #5us trig = 1'b0;

    @(negedge valid);
    $display("vout_valid = %.9f", vout);
    $display("expected_vout = %.9f", model.expected_vout(va, vb, vref));
    @(negedge busy);
    $display("idd_ua = %.6f", charge / (($realtime - start) * 1e-9) * 1e6);
    $display("violations = %0d", model.violations);
    $finish;
  end

endmodule
