// seccds sequencer for d_cosim

`timescale 1ns / 1ps

// The first net listed on the d_cosim instance is the most significant bit.
module seccds_seq_cosim (
    input  logic [12:0] in,
    output logic [13:0] out
);

  seccds_seq sequencer (
      .clk      (in[12]),
      .rst_n    (in[11]),
      .en       (in[10]),
      .trig     (in[9]),
      .zmode    (in[8]),
      .window   (in[7:0]),
      .phi1a    (out[13]),
      .phi1a_bot(out[12]),
      .phi1b    (out[11]),
      .phi1b_bot(out[10]),
      .phi2     (out[9]),
      .phi3     (out[8]),
      .phi_az   (out[7]),
      .phi_c2   (out[6]),
      .stim     (out[5]),
      .valid    (out[4]),
      .busy     (out[3]),
      .phase    (out[2]),
      .ip_zmode (out[1]),
      .ip_en    (out[0])
  );

endmodule
