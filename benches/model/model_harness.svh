// sequencer and model, with the bench clock

  localparam realtime HALF = 25us;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic       zmode = 1'b0;
  logic [7:0] window = 8'd10;
  wire        phi1a, phi1a_bot, phi1b, phi1b_bot, phi2, phi3, phi_az, phi_c2;
  wire        stim, valid, busy, phase, ip_zmode, ip_en;
  real        vin, vref, vout, idd;

  seccds_seq sequencer (
      .clk, .rst_n, .en, .trig, .zmode, .window,
      .phi1a, .phi1a_bot, .phi1b, .phi1b_bot, .phi2, .phi3, .phi_az, .phi_c2,
      .stim, .valid, .busy, .phase, .ip_zmode, .ip_en);

  seccds_model #(`SECCDS_MODEL_PARAMETERS) model (
      .VIN(vin), .VREF(vref), .VOUT(vout), .IDD(idd), .EN(ip_en),
      .PHI1A(phi1a), .PHI1A_BOT(phi1a_bot), .PHI1B(phi1b), .PHI1B_BOT(phi1b_bot),
      .PHI2(phi2), .PHI3(phi3), .PHI_AZ(phi_az), .PHI_C2(phi_c2), .ZMODE(ip_zmode));

  // Clock rising at 0, as in the transistor harness
  initial forever begin
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(HALF);
  end
