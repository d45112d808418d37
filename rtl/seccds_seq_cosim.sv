// seccds sequencer for d_cosim

`timescale 1ns / 1ps

// The first net listed on the d_cosim instance is the most significant bit.
module seccds_seq_cosim (
    input  logic [11:0] in,
    output logic [10:0] out
);

  seccds_seq sequencer (
      .clk      (in[11]),
      .rst_n    (in[10]),
      .en       (in[9]),
      .trig     (in[8]),
      .window   (in[7:0]),
      .phi1a    (out[10]),
      .phi1a_bot(out[9]),
      .phi1b    (out[8]),
      .phi1b_bot(out[7]),
      .phi2     (out[6]),
      .phi3     (out[5]),
      .phi_az   (out[4]),
      .phi_c2   (out[3]),
      .stim     (out[2]),
      .valid    (out[1]),
      .busy     (out[0])
  );

endmodule
