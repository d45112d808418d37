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

  // Clocks of en counted after its synchroniser. With the synchroniser's two
  // flops ahead, the sequencer is ready on the fourth rising edge after en rises.
  localparam logic [1:0] EN_READY = 2'd2;

  // Probe length in the impedance mode, two phases of 4 clocks
  localparam logic [8:0] PROBE_CLOCKS = 9'd8;

  // Controls at half clock h of a conversion
  // In the impedance mode STIM is two 4-clock phases from h = 1, PHASE marks
  // the second, and each sample is taken 2 clocks into its phase. STIM, PHASE
  // and both sample instants all change on falling clock edges, so the samples
  // lie exactly 2 clocks either side of PHASE's rise whatever the clock's duty
  // cycle. The transfer and amplify steps then follow STIM's fall as in the
  // charge-balance mode.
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
  logic        en_meta, en_sync;
  logic [1:0]  en_count;
  logic        ready;
  logic        active, stopping;
  logic [8:0]  count;
  logic [7:0]  span;
  logic        impedance;
  logic        active_next, stopping_next, abort;
  logic [8:0]  count_next;
  logic [7:0]  span_next;
  logic [8:0]  first_clock, window_clocks, transfer_clock, last_clock;
  logic [8:0]  count_after;
  logic        start, in_window, held;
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
  // It is also held clear until the sequencer is ready, so an edge that came
  // too early is dropped even if trig stays high.
  assign trig_clear_n = reset_n & ~trig_sync & ready;

  always_ff @(posedge trig or negedge trig_clear_n)
    if (!trig_clear_n) trig_seen <= 1'b0;
    else trig_seen <= 1'b1;

  // Synchronise trig flag
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {trig_last, trig_sync, trig_meta} <= 3'b000;
    else {trig_last, trig_sync, trig_meta} <= {trig_sync, trig_meta, trig_seen};

  // Synchronise en
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {en_sync, en_meta} <= 2'b00;
    else {en_sync, en_meta} <= {en_meta, en};

  // Count enabled clocks
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) en_count <= '0;
    else if (!en_sync) en_count <= '0;
    else if (en_count != EN_READY) en_count <= en_count + 2'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ready <= 1'b0;
    else ready <= en_sync && en_count >= EN_READY - 2'd1;

  assign start = trig_sync && !trig_last && en_sync && ready && !active;

  // Place the steps in clocks
  // STIM rises in the second half of first_clock and stays high across the
  // rising edges of the next window_clocks clocks. The transfer starts on the
  // rising edge that begins transfer_clock.
  assign first_clock = impedance ? 9'd0 : 9'd3;
  assign window_clocks = impedance ? PROBE_CLOCKS : {1'b0, span};
  assign transfer_clock = first_clock + window_clocks + 9'd5;
  assign last_clock = transfer_clock + 9'd4;
  assign count_after = count + 9'd1;
  assign in_window = count_after > first_clock && count_after <= first_clock + window_clocks;

  // Hold the window back once en is seen low
  // STIM rises on a falling edge, half a clock after en was last checked, so
  // en_sync is checked again there. It changes only on rising edges, so the
  // next rising edge acts on the same value.
  assign held = active && !stopping && count == first_clock && !en_sync;

  // Step the conversion
  // Once the transfer has started, en is no longer checked, so every
  // transfer ends in a reading.
  always_comb begin
    active_next = active;
    stopping_next = stopping;
    count_next = count_after;
    span_next = span;
    abort = 1'b0;

    if (!active) begin
      count_next = '0;
      stopping_next = 1'b0;
      if (start) begin
        active_next = 1'b1;
        span_next = (window == 8'd0) ? 8'd1 : window;
      end
    end else if (count == last_clock || held) begin
      active_next = 1'b0;
    end else if (in_window) begin
      if (!en_sync) stopping_next = 1'b1;
    end else if (stopping) begin
      active_next = 1'b0;
    end else if (!en_sync && count_after <= transfer_clock) begin
      active_next = 1'b0;
      abort = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      active <= 1'b0;
      stopping <= 1'b0;
      count <= '0;
      span <= 8'd1;
    end else begin
      active <= active_next;
      stopping <= stopping_next;
      count <= count_next;
      span <= span_next;
    end

  // Take the mode
  // start comes from rising-edge registers, so it is settled half a clock
  // before the conversion's first edge. The mode is taken there, so that the
  // mode switches change while every conversion switch is still open.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) impedance <= 1'b0;
    else if (start) impedance <= zmode;

  // Controls for the next half clock
  assign fall_d = held ? IDLE : schedule(active, stopping, impedance, {count, 1'b1}, span);
  assign rise_d = abort ? (fall_d & RELEASE_KEEP)
                        : schedule(active_next, stopping_next, impedance,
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

  // Power the analog blocks
  // ip_en is the en sample that the state decides on for the coming clock,
  // and it stays high from the transfer's first edge to the conversion's end.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) ip_en <= 1'b0;
    else ip_en <= en_sync || (active_next && count_next >= transfer_clock);

  assign ip_zmode = impedance;

endmodule
