// seccds model linearity sweep

`timescale 1ns / 1ps

`include "model_parameters.svh"

module linearity_tb;

  `include "model_harness.svh"

  real        level, step;
  real        levels[3] = '{0.4, 0.9, 1.4};
  int         conversions = 0;

  // Step the pin while the stimulator runs
  always @(negedge stim) if (busy === 1'b1) vin = level + step;

  // Print each reading as the ADC takes it
  always @(negedge valid) if (busy === 1'b1) begin
    $display("conversion %.3f %+.4f %.9f", level, step * 1e3, vout);
    conversions++;
  end

  initial begin
    if (!$value$plusargs("vref=%f", vref)) begin
      $display("error: the sweep needs +vref");
      $finish;
    end
    vin = 0.9;
    #30us rst_n = 1'b1;
    #10us en = 1'b1;
    #270us;

    // Sweep -300 to +300 mV in 1 mV steps from each pre-pulse level
    foreach (levels[i]) begin
      for (int millivolts = -300; millivolts <= 300; millivolts++) begin
        level = levels[i];
        step = millivolts * 1e-3;
        vin = level;
        #(4 * HALF);
        trig = 1'b1;
        #5us trig = 1'b0;
        @(negedge busy);
      end
    end
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
