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
  localparam logic [10:0] CONVERSION_ONLY = (11'd1 << PHI1A_BOT) | (11'd1 << PHI1B_BOT) |
                                            (11'd1 << PHI2) | (11'd1 << PHI3) |
                                            (11'd1 << STIM) | (11'd1 << VALID);

  // Pin, reading and run length
  localparam real VREF_LEVEL = 0.9;
  localparam int FIXED_CASES = 11;
  localparam realtime WATCHDOG = 1s;

  // VALID falls, where the ADC samples, 100 us into phi3. That is 18 time
  // constants of the model's amplify loop at tt (5.6 us), so the model is
  // within 10 nV of its settled reading there. 1 uV is 0.04% of the smallest
  // reading (2.4 mV from a 1 mV step).
  localparam real VOUT_TOLERANCE = 1.0e-6;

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

  function automatic logic [10:0] mask(input int index);
    return 11'd1 << index;
  endfunction

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic [7:0] window = 8'd10;
  wire  [10:0] controls;
  real        vin = 0.0;
  real        vref = VREF_LEVEL;
  real        vout;
  real        idd;

  seccds_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .window(window),
      .phi1a(controls[PHI1A]), .phi1a_bot(controls[PHI1A_BOT]),
      .phi1b(controls[PHI1B]), .phi1b_bot(controls[PHI1B_BOT]),
      .phi2(controls[PHI2]), .phi3(controls[PHI3]),
      .phi_az(controls[PHI_AZ]), .phi_c2(controls[PHI_C2]),
      .stim(controls[STIM]), .valid(controls[VALID]), .busy(controls[BUSY]));

  seccds_model model (
      .VIN(vin), .VREF(vref), .VOUT(vout), .IDD(idd), .EN(en),
      .PHI1A(controls[PHI1A]), .PHI1A_BOT(controls[PHI1A_BOT]),
      .PHI1B(controls[PHI1B]), .PHI1B_BOT(controls[PHI1B_BOT]),
      .PHI2(controls[PHI2]), .PHI3(controls[PHI3]),
      .PHI_AZ(controls[PHI_AZ]), .PHI_C2(controls[PHI_C2]));

  always #(HALF) clk = ~clk;

  int failures = 0;
  int count_failures = 0;
  int mismatches = 0;
  int rule_failures = 0;
  int rule_checks = 0;
  int reading_failures = 0;
  int violations_seen = 0;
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
  realtime last_rise[11];
  realtime last_fall[11];

  task automatic rule(input bit ok, input string text);
    rule_checks++;
    if (!ok) begin
      rule_failures++;
      $display("  RULE at %0.2f us: %s", $realtime / 1000.0, text);
    end
  endtask

  always @(clk) begin
    #(HALF / 2);
    if (checking) begin
      checked_halves++;
      for (int i = 0; i < 11; i++)
        if (controls[i] !== expected[i]) begin
          mismatches++;
          $display("  MISMATCH at %0.2f us: %s = %b, model %b (model position %0d, window %0d)",
                   $realtime / 1000.0, control_name(i), controls[i], expected[i], model_pos,
                   model_width);
        end
      if (!controls[BUSY] && last_fall[BUSY] < $realtime - HALF)
        rule(controls === IDLE, $sformatf("controls %b, not idle a half clock after busy fell", controls));
    end
  end

  // Pin stimulus
  // Each conversion takes the next case: first the fixed list, then random
  // levels and steps from a fixed seed. The level is set while busy is low
  // and the step is made only while stim is high, with an overshoot that the
  // samples must not see.
  real fixed_level[FIXED_CASES] = '{0.9, 0.9, 0.4, 1.4, 0.4, 1.4, 0.4, 1.4, 1.4, 0.4, 0.9};
  real fixed_step[FIXED_CASES] = '{1.0e-3, -1.0e-3, 10.0e-3, -10.0e-3, 100.0e-3, -100.0e-3,
                                   200.0e-3, -200.0e-3, 200.0e-3, -200.0e-3, 0.0};
  int  stimulus_seed = 1729;
  int  case_index = 0;
  real pin_before;
  real pin_after;
  real step_volts;
  real lowest_step = 1.0;
  real highest_step = -1.0;

  task automatic next_case();
    if (case_index < FIXED_CASES) begin
      pin_before = fixed_level[case_index];
      step_volts = fixed_step[case_index];
    end else begin
      pin_before = $dist_uniform(stimulus_seed, 400, 1400) * 1.0e-3;
      step_volts = $dist_uniform(stimulus_seed, -200000, 200000) * 1.0e-6;
    end
    case_index++;
    pin_after = pin_before;
    vin = pin_before;
  endtask

  initial next_case();

  always @(negedge controls[BUSY]) if (checking) next_case();

  always @(posedge controls[STIM]) begin
    pin_after = pin_before + step_volts;
    #1us vin = pin_after + step_volts;
    #9us vin = pin_after;
  end

  // Check the reading at every VALID
  int  readings = 0;
  int  fixed_readings = 0;
  real largest_error = 0.0;
  bit  conversion_stepped = 0;

  // A VALID that en cuts short carries no reading, since EN powers the
  // analog blocks down.
  bit  en_fell_in_valid = 0;
  int  cut_readings = 0;

  always @(posedge controls[VALID]) en_fell_in_valid = !en;
  always @(negedge en) if (controls[VALID]) en_fell_in_valid = 1;

  always @(negedge controls[VALID]) begin
    real reading, error;
    if (en_fell_in_valid || !en) cut_readings++;
    else begin
      #1;
      reading = model.expected_vout(pin_before, pin_after, vref);
      error = vout - reading;
      if (error < 0.0) error = -error;
      readings++;
      if (case_index <= FIXED_CASES) fixed_readings++;
      if (error > largest_error) largest_error = error;
      if (step_volts < lowest_step) lowest_step = step_volts;
      if (step_volts > highest_step) highest_step = step_volts;
      if (!conversion_stepped) begin
        reading_failures++;
        $display("  VOUT at %0.2f us: valid in a conversion without a stimulation window", $realtime / 1000.0);
      end else if (error > VOUT_TOLERANCE) begin
        reading_failures++;
        $display("  VOUT at %0.2f us: %0.7f V, model expects %0.7f V for %0.3f V stepped by %0.4f V",
                 $realtime / 1000.0, vout, reading, pin_before, step_volts);
      end
    end
  end

  // Count every control state outside the model's equations
  always @(model.violations)
    while (violations_seen < model.violations) begin
      violations_seen++;
      $display("  MODEL at %0.2f us: control state outside the model's equations", $realtime / 1000.0);
    end

  // Watch the phase rules on every clock edge and every control change
  logic [10:0] last_controls;
  logic [10:0] apart[11];
  realtime last_clock_rise = -1s;
  int busy_rises = 0;
  int stopped_conversions = 0;
  int unheld_valids = 0;
  int conversion_span = 1;
  bit conversion_valid = 0;
  bit conversion_stopped = 0;
  realtime stim_rise_time = 0;
  realtime last_stim_width = 0;

  task automatic keep_apart(input int index, input logic [10:0] others);
    apart[index] |= others;
    for (int i = 0; i < 11; i++)
      if (others[i]) apart[i][index] = 1'b1;
  endtask

  initial begin
    for (int i = 0; i < 11; i++) begin
      last_rise[i] = -1s;
      last_fall[i] = -1s;
      apart[i] = '0;
    end

    // Pairs that no step of the table closes together
    keep_apart(PHI1A, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(PHI1A_BOT, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(PHI1B, mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(PHI1B_BOT, mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(PHI2, mask(PHI3) | mask(PHI_C2) | mask(STIM) | mask(VALID));
    keep_apart(PHI3, mask(PHI_AZ) | mask(STIM));
    keep_apart(PHI_AZ, mask(VALID));
    keep_apart(STIM, mask(VALID));
  end

  function automatic int apart_pairs();
    int count = 0;
    for (int a = 0; a < 11; a++)
      for (int b = a + 1; b < 11; b++) count += apart[a][b];
    return count;
  endfunction

  always @(posedge clk) last_clock_rise = $realtime;

  always @(controls or clk) begin
    bit at_rise;
    logic [10:0] rose, fell;

    #1;
    if (checking) begin
      at_rise = clk === 1'b1 && last_clock_rise == $realtime - 1;
      rose = controls & ~last_controls;
      fell = ~controls & last_controls;
      for (int i = 0; i < 11; i++)
        if (controls[i] !== last_controls[i]) begin
          rule(last_rise[i] < $realtime - 1us && last_fall[i] < $realtime - 1us,
               {control_name(i), " changed twice within 1 us"});
          if (controls[i]) last_rise[i] = $realtime;
          else last_fall[i] = $realtime;
        end

      // Pairs kept apart, with a half clock between them
      for (int a = 0; a < 11; a++)
        for (int b = a + 1; b < 11; b++)
          if (apart[a][b])
            rule(!(controls[a] && controls[b]), {control_name(a), " and ", control_name(b), " high together"});
      for (int a = 0; a < 11; a++)
        if (rose[a])
          for (int b = 0; b < 11; b++)
            if (apart[a][b])
              rule(last_fall[b] <= $realtime - HALF,
                   {control_name(a), " rose less than a half clock after ", control_name(b), " fell"});

      // Switches that only close with others
      rule(!controls[PHI1A_BOT] || controls[PHI1A], "phi1a_bot high without phi1a");
      rule(!controls[PHI1B_BOT] || controls[PHI1B], "phi1b_bot high without phi1b");
      rule(!(controls[PHI1A] || controls[PHI1B]) || (controls[PHI_AZ] && controls[PHI_C2]),
           "a sampling switch closed without phi_az and phi_c2");
      rule(!controls[PHI2] || controls[PHI_AZ], "phi2 high without phi_az");
      rule(!controls[PHI3] || controls[PHI_C2], "phi3 high without phi_c2");
      rule(!controls[VALID] || controls[PHI3], "valid high without phi3");
      rule(!controls[VALID] || controls[BUSY], "valid high without busy");
      rule(controls[BUSY] || (controls & CONVERSION_ONLY) == '0,
           $sformatf("controls %b with busy low", controls));

      // Bottom plates open first
      if (fell[PHI1A])
        rule(last_fall[PHI1A_BOT] <= $realtime - HALF, "phi1a_bot fell less than a half clock before phi1a");
      if (fell[PHI1B])
        rule(last_fall[PHI1B_BOT] <= $realtime - HALF, "phi1b_bot fell less than a half clock before phi1b");

      // Start and end of a conversion
      if (rose[BUSY]) begin
        busy_rises++;
        conversion_span = (window == 0) ? 1 : window;
        conversion_valid = 0;
        conversion_stopped = 0;
        conversion_stepped = 0;
      end
      if (at_rise && last_controls[BUSY] && !en) conversion_stopped = 1;
      if (fell[BUSY]) begin
        if (!conversion_valid) stopped_conversions++;
        if (!conversion_stopped) begin
          rule(conversion_valid, "conversion ended without valid while en was high");
          rule(last_rise[BUSY] == $realtime - 2 * (13 + conversion_span) * HALF,
               $sformatf("conversion of %0d half clocks with a window of %0d",
                         int'(($realtime - last_rise[BUSY]) / HALF), conversion_span));
        end
      end

      // Stimulation window after its gap, and the pin settling after it
      if (rose[STIM]) begin
        conversion_stepped = 1;
        stim_rise_time = $realtime;
        rule(last_fall[PHI1A] == $realtime - HALF, "stim rose other than a half clock after phi1a fell");
      end
      if (fell[STIM]) begin
        last_stim_width = $realtime - stim_rise_time;
        rule(last_stim_width == 2 * conversion_span * HALF,
             $sformatf("stim high for %0d half clocks with a window of %0d",
                       int'(last_stim_width / HALF), conversion_span));
      end
      if (rose[PHI1B])
        rule(last_fall[STIM] == $realtime - 2 * HALF, "phi1b rose other than a clock after stim fell");

      // VALID in the second clock of amplify, then the hold
      if (rose[VALID]) begin
        rule(last_rise[PHI3] == $realtime - 2 * HALF, "valid rose other than a clock after phi3");
        rule(!conversion_valid, "second valid in one conversion");
        rule(!conversion_stopped, "valid rose after en was seen low");
        conversion_valid = 1;
      end
      if (fell[VALID])
        rule(last_rise[VALID] == $realtime - 2 * HALF, "valid high other than one clock");
      if (fell[PHI3] && conversion_valid) begin
        if (last_fall[VALID] == $realtime) begin
          unheld_valids++;
          rule(!en, "valid fell with phi3 while en was high");
        end else rule(last_fall[VALID] == $realtime - HALF, "phi3 fell other than a half clock after valid");
      end

      // Stop when en is low
      if (at_rise && !en) begin
        rule(!controls[VALID], "valid high at a rising edge with en low");
        rule(!controls[BUSY] || controls[STIM], "busy outside the window at a rising edge with en low");
      end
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
      count_failures++;
      $display("  FAIL %s: %0d, expected %0d", text, got, want);
    end
  endtask

  task automatic convert(input logic [7:0] width);
    int rises, read;
    window = width;
    rises = busy_rises;
    read = readings;
    pulse_trig(10us);
    after_rise(3);
    wait_idle();
    expect_count(busy_rises - rises, 1, $sformatf("conversions started, window %0d", width));
    expect_count(readings - read, 1, $sformatf("readings, window %0d", width));
  endtask

  task automatic report(input string text);
    $display("[%0.1f us] %s: %0d half clocks checked, %0d mismatches, %0d rule failures, %0d readings, %0d reading failures, %0d model violations so far",
             $realtime / 1000.0, text, checked_halves, mismatches, rule_failures, readings,
             reading_failures, violations_seen);
  endtask

  // Stop a run that hangs
  initial begin
    #(WATCHDOG);
    $display("  FAIL the test sequence did not end within %0.0f ms", WATCHDOG / 1.0e6);
    $finish;
  end

  // Test sequence
  initial begin
    int rises;

    $display("seccds_seq bench: reference model against the design at every half clock, driving the real-number model");
    last_controls = controls;
    after_rise(3);
    rst_n = 1'b1;
    after_rise(3);
    checking = 1;

    // Read each fixed pin step
    enable_and_settle();
    for (int i = 0; i < FIXED_CASES; i++) convert(i % 3);
    report("fixed pin steps");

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
    after_rise(4);
    report("random inputs");

    // Read random pin steps
    for (int i = 0; i < 24; i++) convert($urandom_range(0, 8));
    report("random pin steps");

    checking = 0;
    expect_count(busy_rises, model_starts, "design conversions against reference starts");
    failures = count_failures + mismatches + rule_failures + reading_failures + violations_seen;
    $display("failures = %0d", failures);
    $display("ran %0d conversions (%0d stopped by en before valid, %0d while valid was high), checked %0d readings against the model (%0d fixed and %0d random pin steps from %0.1f to %0.1f mV, largest error %0.1e V)",
             busy_rises, stopped_conversions, unheld_valids, readings, fixed_readings, readings - fixed_readings,
             lowest_step * 1.0e3, highest_step * 1.0e3, largest_error);
    $display("compared %0d half clocks with the cycle reference, made %0d phase-rule checks (%0d pairs kept apart), %0d model violations",
             checked_halves, rule_checks, apart_pairs(), violations_seen);
    $display("end of seccds_seq bench");
    $finish;
  end

endmodule
