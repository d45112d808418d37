// seccds sequencer reset test

`timescale 1ns / 1ps

module seccds_seq_reset;

  localparam realtime HALF = 25us;
  localparam int BUSY = 10;
  localparam int OUTPUTS = 14;

  // Every input starts unknown
  logic       clk;
  logic       rst_n;
  logic       en;
  logic       trig;
  logic       zmode;
  logic [7:0] window;
  wire  [13:0] outputs;

  seccds_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .zmode(zmode), .window(window),
      .phi1a(outputs[0]), .phi1a_bot(outputs[1]),
      .phi1b(outputs[2]), .phi1b_bot(outputs[3]),
      .phi2(outputs[4]), .phi3(outputs[5]),
      .phi_az(outputs[6]), .phi_c2(outputs[7]),
      .stim(outputs[8]), .valid(outputs[9]), .busy(outputs[BUSY]),
      .phase(outputs[11]), .ip_zmode(outputs[12]), .ip_en(outputs[13]));

  // Leave the clock unknown for its first two periods
  initial begin
    #(4 * HALF);
    forever begin
      clk = 1'b0;
      #(HALF);
      clk = 1'b1;
      #(HALF);
    end
  end

  // Count unknown output bits in the middle of every half clock
  bit sampling = 0;
  int samples = 0;
  int unknown_outputs = 0;
  int busy_rises = 0;

  initial begin
    #(HALF / 2);
    forever begin
      if (sampling) begin
        int unknown;
        unknown = 0;
        for (int i = 0; i < OUTPUTS; i++)
          if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        samples++;
        unknown_outputs += unknown;
        if (unknown > 0)
          $display("  UNKNOWN at %0.2f us: %0d output bits (%b)", $realtime / 1000.0, unknown, outputs);
      end
      #(HALF);
    end
  end

  always @(posedge outputs[BUSY]) if (sampling) busy_rises++;

  // Inputs change 5 us after a rising edge
  task automatic after_rise(input int clocks = 1);
    repeat (clocks) @(posedge clk);
    #5us;
  endtask

  task automatic report(input string text);
    $display("[%0.1f us] %s: %0d samples, %0d unknown output bits so far",
             $realtime / 1000.0, text, samples, unknown_outputs);
  endtask

  // Stop a run that hangs
  initial begin
    #(1s);
    $display("  FAIL the reset test did not end within 1000 ms");
    $finish;
  end

  // Test sequence
  initial begin
    $display("seccds_seq reset test: output bits unknown at every half clock from reset");

    // Assert reset with every other input unknown
    #(HALF / 4);
    rst_n = 1'b0;
    #(HALF / 8);
    sampling = 1;
    after_rise(10);
    report("reset with unknown inputs");

    // Drive random inputs while reset is held
    for (int i = 0; i < 20; i++) begin
      en = $urandom_range(0, 1);
      trig = $urandom_range(0, 1);
      zmode = $urandom_range(0, 1);
      window = $urandom_range(0, 255);
      after_rise(1);
    end
    report("reset with driven inputs");

    // Release reset with the inputs idle
    en = 1'b0;
    trig = 1'b0;
    zmode = 1'b0;
    window = 8'd5;
    after_rise(2);
    rst_n = 1'b1;
    after_rise(10);
    report("reset released");

    // Convert once in each mode
    en = 1'b1;
    after_rise(8);
    trig = 1'b1;
    after_rise(1);
    trig = 1'b0;
    after_rise(25);
    zmode = 1'b1;
    trig = 1'b1;
    after_rise(1);
    trig = 1'b0;
    after_rise(25);
    report("one conversion in each mode");
    // Unknown outputs make their own edges, so count conversions only without them
    if (busy_rises != 2 && unknown_outputs == 0) begin
      $display("  FAIL %0d conversions started from two trigs after reset", busy_rises);
      $finish;
    end

    // Drive random inputs
    for (int i = 0; i < 250; i++) begin
      #($urandom_range(0, 40) * 1us);
      case ($urandom_range(0, 9))
        0: en = ~en;
        1, 2, 3: begin
          trig = 1'b1;
          #($urandom_range(1, 20) * 1us);
          trig = 1'b0;
        end
        4: window = $urandom_range(0, 6);
        5: zmode = ~zmode;
        default: ;
      endcase
      after_rise(1);
    end
    report("random inputs");

    // Assert reset inside a conversion
    en = 1'b1;
    after_rise(8);
    trig = 1'b1;
    after_rise(1);
    trig = 1'b0;
    after_rise(8);
    rst_n = 1'b0;
    after_rise(4);
    report("reset inside a conversion");

    sampling = 0;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sampled %0d half clocks of %0d outputs over %0d conversions", samples, OUTPUTS, busy_rises);
    $display("end of seccds_seq reset test");
    $finish;
  end

endmodule
