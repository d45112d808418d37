// seccds model linearity sweep

`timescale 1ns / 1ps

`include "model_parameters.svh"

module linearity_tb;

  localparam realtime HALF = 25us;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic [7:0] window = 8'd10;
  wire        phi1a, phi1a_bot, phi1b, phi1b_bot, phi2, phi3, phi_az, phi_c2;
  wire        stim, valid, busy;
  real        vin, vref, vout, idd;
  real        level, step;
  real        levels[3] = '{0.4, 0.9, 1.4};
  int         conversions = 0;

  seccds_seq sequencer (
      .clk, .rst_n, .en, .trig, .window,
      .phi1a, .phi1a_bot, .phi1b, .phi1b_bot, .phi2, .phi3, .phi_az, .phi_c2,
      .stim, .valid, .busy);

  seccds_model #(`SECCDS_MODEL_PARAMETERS) model (
      .VIN(vin), .VREF(vref), .VOUT(vout), .IDD(idd), .EN(en),
      .PHI1A(phi1a), .PHI1A_BOT(phi1a_bot), .PHI1B(phi1b), .PHI1B_BOT(phi1b_bot),
      .PHI2(phi2), .PHI3(phi3), .PHI_AZ(phi_az), .PHI_C2(phi_c2));

  initial forever begin
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(HALF);
  end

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
