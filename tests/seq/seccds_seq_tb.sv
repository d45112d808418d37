// seccds sequencer testbench

`timescale 1ns / 1ps

module seccds_seq_tb;

  localparam realtime HALF = 25us;

  // Control vector bits, in the order of the co-simulation output vector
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

  localparam logic [10:0] IDLE = (11'd1 << PHI_AZ) | (11'd1 << PHI_C2);
  localparam logic [10:0] RELEASE_KEEP = IDLE | (11'd1 << PHI1A) | (11'd1 << PHI1B);

  function automatic string control_name(input int index);
    case (index)
      PHI1A: return "phi1a";
      PHI1A_BOT: return "phi1a_bot";
      PHI1B: return "phi1b";
      PHI1B_BOT: return "phi1b_bot";
      PHI2: return "phi2";
      PHI3: return "phi3";
      PHI_AZ: return "phi_az";
      PHI_C2: return "phi_c2";
      STIM: return "stim";
      VALID: return "valid";
      default: return "busy";
    endcase
  endfunction

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic [7:0] window = 8'd10;
  wire  [10:0] controls;

  seccds_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .window(window),
      .phi1a(controls[PHI1A]), .phi1a_bot(controls[PHI1A_BOT]),
      .phi1b(controls[PHI1B]), .phi1b_bot(controls[PHI1B_BOT]),
      .phi2(controls[PHI2]), .phi3(controls[PHI3]),
      .phi_az(controls[PHI_AZ]), .phi_c2(controls[PHI_C2]),
      .stim(controls[STIM]), .valid(controls[VALID]), .busy(controls[BUSY]));

  always #(HALF) clk = ~clk;

  int failures = 0;
  int mismatches = 0;
  int rule_failures = 0;
  int checked_halves = 0;

  // Step table
  // Lengths are in half clocks, and the stimulation window is 2W of them.
  function automatic logic [10:0] table_controls(int pos, int width);
    int length[12];
    int first, step, offset;
    logic [10:0] c;

    length = '{6, 1, 2 * width, 2, 6, 1, 2, 1, 1, 4, 1, 1};
    first = 0;
    for (step = 0; step < 12; step++) begin
      if (pos < first + length[step]) break;
      first += length[step];
    end
    offset = pos - first;
    c = '0;
    case (step)
      0: begin
        c[PHI1A] = 1; c[PHI1A_BOT] = offset < 4; c[PHI_AZ] = 1; c[PHI_C2] = 1;
      end
      1: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; end
      2: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; end
      3: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; end
      4: begin
        c[PHI1B] = 1; c[PHI1B_BOT] = offset < 4; c[PHI_AZ] = 1; c[PHI_C2] = 1;
      end
      5: c[PHI_AZ] = 1;
      6: begin c[PHI2] = 1; c[PHI_AZ] = 1; end
      7: c[PHI_AZ] = 1;
      8: ;
      9: begin c[PHI3] = 1; c[PHI_C2] = 1; c[VALID] = offset >= 2; end
      10: begin c[PHI3] = 1; c[PHI_C2] = 1; end
      11: c[PHI_C2] = 1;
      default: return IDLE;
    endcase
    c[BUSY] = 1;
    return c;
  endfunction

  function automatic int conversion_halves(int width);
    return 26 + 2 * width;
  endfunction

  function automatic bit in_window(int pos, int width);
    return pos >= 7 && pos < 7 + 2 * width;
  endfunction

  // Reference model
  // A trig edge reaches the model at the third rising clock edge after it,
  // and edges up to the fourth are merged with it, as in the two-flop
  // synchroniser of the design. An edge before en has been high for four
  // rising clock edges is dropped.
  logic [10:0] expected = IDLE;
  bit  model_running = 0;
  bit  model_draining = 0;
  int  model_pos = 0;
  int  model_width = 1;
  int  model_en_count = 0;
  bit  trig_pending = 0;
  int  trig_age = 0;
  int  model_starts = 0;

  always @(posedge trig)
    if (rst_n && en && model_en_count >= 4 && !trig_pending) begin
      trig_pending = 1;
      trig_age = 0;
    end

  always @(posedge clk) begin
    bit request, released;
    logic [10:0] previous;

    request = 0;
    released = 0;
    if (trig_pending) begin
      trig_age++;
      if (trig_age == 3) request = 1;
      if (trig_age == 4) trig_pending = 0;
    end

    if (!rst_n) begin
      model_running = 0;
      model_en_count = 0;
      trig_pending = 0;
    end else if (model_running) begin
      model_pos++;
      if (model_pos == conversion_halves(model_width)) model_running = 0;
      else if (!in_window(model_pos, model_width)) begin
        if (model_draining) model_running = 0;
        else if (!en) begin
          model_running = 0;
          released = 1;
        end
      end else if (!en) model_draining = 1;
    end else if (request && en && model_en_count >= 4) begin
      model_running = 1;
      model_draining = 0;
      model_pos = 0;
      model_width = (window == 0) ? 1 : window;
      model_starts++;
    end

    if (rst_n) model_en_count = en ? ((model_en_count < 4) ? model_en_count + 1 : 4) : 0;

    previous = expected;
    if (model_running) expected = table_controls(model_pos, model_width);
    else if (released) expected = previous & RELEASE_KEEP;
    else expected = IDLE;
  end

  always @(negedge clk) begin
    if (model_running) begin
      model_pos++;
      if (model_draining && !in_window(model_pos, model_width)) model_running = 0;
    end
    expected = model_running ? table_controls(model_pos, model_width) : IDLE;
  end

  // Compare every output in the middle of every half clock
  bit checking = 0;

  always @(clk) begin
    #(HALF / 2);
    if (checking) begin
      checked_halves++;
      for (int i = 0; i < 11; i++)
        if (controls[i] !== expected[i]) begin
          mismatches++;
          if (mismatches <= 20)
            $display("  MISMATCH at %0.2f us: %s = %b, model %b (model position %0d, window %0d)",
                     $realtime / 1000.0, control_name(i), controls[i], expected[i], model_pos,
                     model_width);
        end
    end
  end

  // Watch the overlap and glitch rules
  realtime last_rise[11];
  realtime last_fall[11];
  logic [10:0] last_controls;
  int busy_rises = 0;
  realtime stim_rise_time = 0;
  realtime last_stim_width = 0;

  initial
    for (int i = 0; i < 11; i++) begin
      last_rise[i] = -1s;
      last_fall[i] = -1s;
    end

  task automatic rule(input bit ok, input string text);
    if (!ok) begin
      rule_failures++;
      if (rule_failures <= 20) $display("  RULE at %0.2f us: %s", $realtime / 1000.0, text);
    end
  endtask

  task automatic exclusive(input int a, input int b);
    rule(!(controls[a] && controls[b]), {control_name(a), " and ", control_name(b), " high together"});
    if (controls[a] && $realtime == last_rise[a])
      rule(last_fall[b] <= $realtime - HALF || last_rise[b] < 0,
           {control_name(a), " rose less than a half clock after ", control_name(b), " fell"});
    if (controls[b] && $realtime == last_rise[b])
      rule(last_fall[a] <= $realtime - HALF || last_rise[a] < 0,
           {control_name(b), " rose less than a half clock after ", control_name(a), " fell"});
  endtask

  always @(controls) begin
    #1;
    if (checking) begin
      for (int i = 0; i < 11; i++)
        if (controls[i] !== last_controls[i]) begin
          rule(last_rise[i] < $realtime - 1us && last_fall[i] < $realtime - 1us,
               {control_name(i), " changed twice within 1 us"});
          if (controls[i]) last_rise[i] = $realtime;
          else last_fall[i] = $realtime;
        end

      exclusive(PHI_C2, PHI2);
      exclusive(PHI2, PHI3);
      exclusive(PHI_AZ, PHI3);
      exclusive(PHI1A, STIM);
      exclusive(PHI1B, STIM);
      rule(!controls[PHI1A_BOT] || controls[PHI1A], "phi1a_bot high without phi1a");
      rule(!controls[PHI1B_BOT] || controls[PHI1B], "phi1b_bot high without phi1b");
      if (!controls[PHI1A] && last_controls[PHI1A])
        rule(last_fall[PHI1A_BOT] <= $realtime - HALF, "phi1a_bot fell less than a half clock before phi1a");
      if (!controls[PHI1B] && last_controls[PHI1B])
        rule(last_fall[PHI1B_BOT] <= $realtime - HALF, "phi1b_bot fell less than a half clock before phi1b");
      rule(!controls[VALID] || controls[BUSY], "valid high without busy");

      if (controls[BUSY] && !last_controls[BUSY]) busy_rises++;
      if (controls[STIM] && !last_controls[STIM]) stim_rise_time = $realtime;
      if (!controls[STIM] && last_controls[STIM]) last_stim_width = $realtime - stim_rise_time;
    end
    last_controls = controls;
  end

  // Stimulus helpers
  // Inputs change 5 us after a clock edge so that no input moves on an edge.
  task automatic after_rise(input int clocks = 1);
    repeat (clocks) @(posedge clk);
    #5us;
  endtask

  task automatic pulse_trig(input realtime width);
    trig = 1'b1;
    #(width);
    trig = 1'b0;
  endtask

  task automatic enable_and_settle();
    en = 1'b1;
    after_rise(6);
  endtask

  task automatic wait_idle();
    @(posedge clk);
    while (controls[BUSY] || model_running || trig_pending) @(posedge clk);
    after_rise(2);
  endtask

  task automatic expect_count(input int got, input int want, input string text);
    if (got != want) begin
      failures++;
      $display("  FAIL %s: %0d, expected %0d", text, got, want);
    end
  endtask

  task automatic convert(input logic [7:0] width);
    int rises;
    window = width;
    rises = busy_rises;
    pulse_trig(10us);
    after_rise(3);
    wait_idle();
    expect_count(busy_rises - rises, 1, $sformatf("conversions started, window %0d", width));
  endtask

  task automatic report(input string text);
    $display("[%0.1f us] %s: %0d half clocks checked, %0d mismatches, %0d rule failures so far",
             $realtime / 1000.0, text, checked_halves, mismatches, rule_failures);
  endtask

  // Test sequence
  initial begin
    int rises;
    int stop_halves;

    $display("seccds_seq bench: reference model against the design at every half clock");
    last_controls = controls;
    after_rise(3);
    rst_n = 1'b1;
    after_rise(3);
    checking = 1;

    enable_and_settle();
    convert(8'd1);
    convert(8'd10);
    convert(8'd10);
    convert(8'd2);
    convert(8'd0);
    convert(8'd255);
    report("windows 1, 10, 2, 0 and 255");

    // Hold trig over a whole conversion
    window = 8'd3;
    rises = busy_rises;
    trig = 1'b1;
    after_rise(40);
    expect_count(busy_rises - rises, 1, "conversions from a held trig");
    trig = 1'b0;
    after_rise(20);
    expect_count(busy_rises - rises, 1, "conversions after a held trig fell");
    convert(8'd3);
    report("held trig");

    // Send 1 us pulses between clock edges
    for (int offset = 2; offset < 50; offset += 7) begin
      rises = busy_rises;
      @(posedge clk);
      #(offset * 1us);
      pulse_trig(1us);
      wait_idle();
      expect_count(busy_rises - rises, 1, $sformatf("conversions from a 1 us pulse %0d us after an edge", offset));
    end
    report("1 us pulses");

    // Trig while busy
    window = 8'd10;
    rises = busy_rises;
    pulse_trig(10us);
    after_rise(6);
    pulse_trig(1us);
    after_rise(10);
    trig = 1'b1;
    after_rise(12);
    trig = 1'b0;
    wait_idle();
    expect_count(busy_rises - rises, 1, "conversions with trig while busy");
    report("trig while busy");

    // Trig before en is ready
    en = 1'b0;
    after_rise(4);
    for (int early = 0; early < 2; early++) begin
      rises = busy_rises;
      en = 1'b1;
      after_rise(early);
      pulse_trig(1us);
      after_rise(12);
      expect_count(busy_rises - rises, 0, $sformatf("conversions from trig %0d clocks after en rose", early));
      en = 1'b0;
      after_rise(3);
    end
    en = 1'b1;
    after_rise(2);
    trig = 1'b1;
    after_rise(3);
    trig = 1'b0;
    after_rise(4);
    expect_count(busy_rises - rises, 0, "conversions from a trig held while en was not ready");
    after_rise(2);
    convert(8'd4);
    report("trig before en is ready");

    // Drop en at every half clock of a conversion
    for (int width = 1; width <= 3; width++) begin
      window = width;
      for (int stop = 0; stop < 26 + 2 * width; stop++) begin
        rises = busy_rises;
        pulse_trig(3us);
        @(posedge controls[BUSY]);
        repeat (stop) @(clk);
        #5us;
        en = 1'b0;
        after_rise(2 + 2 * width);
        if (in_window(stop + 1, width) || in_window(stop, width) && stop % 2 == 0)
          expect_count(int'(last_stim_width / HALF), 2 * width,
                       $sformatf("stim half clocks with en low in the window, window %0d", width));
        wait_idle();
        en = 1'b1;
        after_rise(6);
        expect_count(busy_rises - rises, 1, "conversions with en dropped");
      end
    end
    report("en low at every half clock");

    // Drop en in the window, raise it and trig again
    window = 8'd20;
    rises = busy_rises;
    pulse_trig(3us);
    after_rise(10);
    en = 1'b0;
    after_rise(2);
    en = 1'b1;
    after_rise(6);
    pulse_trig(1us);
    after_rise(6);
    expect_count(controls[STIM], 1, "stim high until the window ends");
    wait_idle();
    expect_count(int'(last_stim_width / HALF), 40, "stim half clocks after en fell in a window of 20");
    expect_count(busy_rises - rises, 1, "conversions with a trig during the window after en fell");
    convert(8'd10);
    report("en low in the window");

    // Drive random inputs
    for (int i = 0; i < 400; i++) begin
      @(posedge clk);
      #($urandom_range(2, 48) * 1us);
      case ($urandom_range(0, 9))
        0: en = ~en;
        1, 2, 3: pulse_trig($urandom_range(1, 20) * 1us);
        4: window = $urandom_range(0, 6);
        default: ;
      endcase
    end
    en = 1'b1;
    wait_idle();
    report("random inputs");

    checking = 0;
    failures += mismatches + rule_failures;
    $display("model starts = %0d, design conversions = %0d", model_starts, busy_rises);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
