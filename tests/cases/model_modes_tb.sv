// seccds model driven through one conversion by hand

`timescale 1ns / 1ps

`include "model_parameters.svh"

module model_modes_tb;

  logic phi1a = 0, phi1a_bot = 0, phi1b = 0, phi1b_bot = 0, phi2 = 0, phi3 = 0;
  logic phi_az = 1, phi_c2 = 1, en = 0, zmode = 0;
  real  vin = 0.9, vref = 0.9, vout, idd;
  real  va, vb, vt;
  bit   impedance, mode_change;

  seccds_model #(`SECCDS_MODEL_PARAMETERS) model (
      .VIN(vin), .VREF(vref), .VOUT(vout), .IDD(idd), .EN(en),
      .PHI1A(phi1a), .PHI1A_BOT(phi1a_bot), .PHI1B(phi1b), .PHI1B_BOT(phi1b_bot),
      .PHI2(phi2), .PHI3(phi3), .PHI_AZ(phi_az), .PHI_C2(phi_c2), .ZMODE(zmode));

  // Controls change 0.1 us off the model's 0.2 us steps, so that no step races an edge.
  initial begin
    if (!$value$plusargs("va=%f", va) || !$value$plusargs("vb=%f", vb)
        || !$value$plusargs("vt=%f", vt)) begin
      $display("error: the run needs +va, +vb and +vt");
      $finish;
    end
    impedance = $test$plusargs("impedance");
    mode_change = $test$plusargs("mode_change");

    // Enable and choose the mode in idle
    #0.1us en = 1;
    #5us zmode = $test$plusargs("mode_unknown") ? 1'bx : impedance;

    // Sample before on C1a
    #25us vin = va;
    phi1a = 1;
    phi1a_bot = 1;
    #0.5us $display("idd_sample = %.6e", idd);
    #9.5us phi1a_bot = 0;
    #5us phi1a = 0;

    // Sample after on C1b
    #5us vin = vb;
    phi1b = 1;
    phi1b_bot = 1;
    #10us phi1b_bot = 0;
    #5us phi1b = 0;

    // Transfer with the pin at vt
    #5us phi_c2 = 0;
    vin = vt;
    #5us phi2 = 1;
    if (mode_change) zmode = !impedance;
    #10us phi2 = 0;

    // Amplify
    #5us phi_az = 0;
    #5us phi3 = 1;
    phi_c2 = 1;
    #0.5us $display("idd_edge = %.6e", idd);
    #3.5us $display("early = %.9f", vout);
    #51us $display("reading = %.9f", vout);
    phi3 = 0;
    #5us phi_az = 1;
    #5us $display("idd_after = %.6e", idd);
    $display("violations = %0d", model.violations);
    $finish;
  end

endmodule
