// seccds phase sequencer

`timescale 1ns / 1ps

module seccds_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trig,
    input  logic       zmode,
    input  logic [7:0] window,
    output logic       phi1a,
    output logic       phi1a_bot,
    output logic       phi1b,
    output logic       phi1b_bot,
    output logic       phi2,
    output logic       phi3,
    output logic       phi_az,
    output logic       phi_c2,
    output logic       stim,
    output logic       valid,
    output logic       busy,
    output logic       phase,
    output logic       ip_zmode,
    output logic       ip_en
);

  // Control vector bits
  localparam int PHI1A = 0;
  localparam int PHI1A_BOT = 1;
  localparam int PHI1B = 2;
  localparam int PHI1B_BOT = 3;
  localparam int PHI2 = 4;
  localparam int PHI3 = 5;
  localparam int PHI_AZ = 6;
  localparam int PHI_C2 = 7;
  localparam int STIM = 8;
  localparam int VALID = 9;
  localparam int BUSY = 10;
  localparam int PHASE = 11;

  localparam logic [11:0] IDLE = (12'd1 << PHI_AZ) | (12'd1 << PHI_C2);

  // An aborted conversion first opens every switch that idle does not close,
  // and keeps phi1a and phi1b for one more half clock so that the bottom-plate
  // switches still open first.
  localparam logic [11:0] RELEASE_KEEP = IDLE | (12'd1 << PHI1A) | (12'd1 << PHI1B);

  localparam logic [2:0] EN_READY = 3'd4;

  // Controls at half clock h of a conversion
  // In the impedance mode STIM is two 4-clock phases from h = 1, PHASE marks
  // the second, and each sample is taken 2 clocks into its phase, so the two
  // instants lie symmetric about PHASE's edge. The transfer and amplify steps
  // then follow STIM's fall as in the charge-balance mode.
  function automatic logic [11:0] schedule(input logic active, input logic stopping,
                                           input logic impedance,
                                           input logic [9:0] h, input logic [7:0] span);
    logic [9:0] window_end;
    logic [9:0] late;
    logic       after;
    logic [11:0] controls;

    window_end = impedance ? 10'd17 : 10'd7 + {1'b0, span, 1'b0};
    after = h >= window_end;
    late = h - window_end;
    controls = '0;

    if (!active || (stopping && after)) return IDLE;

    controls[BUSY] = 1'b1;
    if (impedance) begin
      controls[PHI1A] = h >= 10'd2 && h < 10'd7;
      controls[PHI1A_BOT] = h >= 10'd2 && h < 10'd5;
      controls[STIM] = h >= 10'd1 && !after;
      controls[PHASE] = h >= 10'd9 && !after;
      controls[PHI1B] = h >= 10'd10 && h < 10'd15;
      controls[PHI1B_BOT] = h >= 10'd10 && h < 10'd13;
    end else begin
      controls[PHI1A] = h < 10'd6;
      controls[PHI1A_BOT] = h < 10'd4;
      controls[STIM] = h >= 10'd7 && !after;
      controls[PHI1B] = after && late >= 10'd2 && late < 10'd8;
      controls[PHI1B_BOT] = after && late >= 10'd2 && late < 10'd6;
    end
    controls[PHI2] = after && late >= 10'd9 && late < 10'd11;
    controls[PHI_AZ] = !after || late < 10'd12;
    controls[PHI3] = after && late >= 10'd13 && late < 10'd18;
    controls[VALID] = after && late >= 10'd15 && late < 10'd17;
    controls[PHI_C2] = !after || late < 10'd8 || late >= 10'd13;
    return controls;
  endfunction

  logic        reset_meta_n, reset_n;
  logic        trig_seen, trig_clear_n;
  logic        trig_meta, trig_sync, trig_last;
  logic [2:0]  en_count;
  logic        ready;
  logic        active, stopping;
  logic [8:0]  count;
  logic [7:0]  span;
  logic        active_next, stopping_next, abort;
  logic [8:0]  count_next;
  logic [7:0]  span_next;
  logic        impedance, impedance_next;
  logic        start, stim_next;
  logic [11:0] rise_d, fall_d;
  logic [11:0] rise_q, fall_q;
  logic [11:0] controls;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
    else {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  // Capture trig edge
  // The flag is held clear while its synchronised copy is high, so a short
  // pulse between clock edges sets it once and a held trig sets it only once.
  // It is also held clear until en has been high for 4 clocks, so an edge
  // that came too early is dropped even if trig stays high.
  assign trig_clear_n = reset_n & ~trig_sync & ready;

  always_ff @(posedge trig or negedge trig_clear_n)
    if (!trig_clear_n) trig_seen <= 1'b0;
    else trig_seen <= 1'b1;

  // Synchronise trig flag
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {trig_last, trig_sync, trig_meta} <= 3'b000;
    else {trig_last, trig_sync, trig_meta} <= {trig_sync, trig_meta, trig_seen};

  // Count enabled clocks
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) en_count <= '0;
    else if (!en) en_count <= '0;
    else if (en_count != EN_READY) en_count <= en_count + 3'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else ready <= en && en_count >= EN_READY - 3'd1;

  assign start = trig_sync && !trig_last && en && ready && !active;

  // Step the conversion
  assign stim_next = impedance ? count + 9'd1 <= 9'd8
                               : count + 9'd1 >= 9'd4 && count + 9'd1 <= 9'd3 + {1'b0, span};

  always_comb begin
    active_next = active;
    stopping_next = stopping;
    count_next = count + 9'd1;
    span_next = span;
    impedance_next = impedance;
    abort = 1'b0;

    if (!active) begin
      count_next = '0;
      stopping_next = 1'b0;
      if (start) begin
        active_next = 1'b1;
        span_next = (window == 8'd0) ? 8'd1 : window;
        impedance_next = zmode;
      end
    end else if (count == (impedance ? 9'd17 : 9'd12 + {1'b0, span})) begin
      active_next = 1'b0;
    end else if (!stim_next) begin
      if (stopping) active_next = 1'b0;
      else if (!en) begin
        active_next = 1'b0;
        abort = 1'b1;
      end
    end else if (!en) begin
      stopping_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      active <= 1'b0;
      stopping <= 1'b0;
      count <= '0;
      span <= 8'd1;
      impedance <= 1'b0;
    end else begin
      active <= active_next;
      stopping <= stopping_next;
      count <= count_next;
      span <= span_next;
      impedance <= impedance_next;
    end

  // Controls for the next half clock
  assign fall_d = schedule(active, stopping, impedance, {count, 1'b1}, span);
  assign rise_d = abort ? (fall_d & RELEASE_KEEP)
                        : schedule(active_next, stopping_next, impedance_next,
                                   {count_next, 1'b0}, span_next);

  // Double-edge output registers
  // Each control is rise_q ^ fall_q, and only one of the two changes on any
  // clock edge, so the XOR cannot glitch.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) rise_q <= IDLE;
    else rise_q <= rise_d ^ fall_q;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) fall_q <= '0;
    else fall_q <= fall_d ^ rise_q;

  assign controls = rise_q ^ fall_q;

  assign {phase, busy, valid, stim, phi_c2, phi_az, phi3, phi2,
          phi1b_bot, phi1b, phi1a_bot, phi1a} = controls;

  // Mode and power of the analog blocks
  assign ip_zmode = impedance;
  assign ip_en = en;

endmodule
