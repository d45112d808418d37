// seccds sequencer testbench

`timescale 1ns / 1ps

module seccds_seq_tb;

  localparam realtime HALF = 25us;
  localparam realtime PERIOD = 2 * HALF;

  // Output bits, phi1a first as in the co-simulation output vector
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
  localparam int IP_ZMODE = 12;
  localparam int IP_EN = 13;
  localparam int OUTPUTS = 14;

  // The controls proper are the first 12 bits, which the step tables give.
  localparam int CONTROLS = 12;

  localparam logic [13:0] IDLE = (14'd1 << PHI_AZ) | (14'd1 << PHI_C2);
  localparam logic [13:0] RELEASE_KEEP = IDLE | (14'd1 << PHI1A) | (14'd1 << PHI1B);
  localparam logic [13:0] CONVERSION_ONLY = (14'd1 << PHI1A_BOT) | (14'd1 << PHI1B_BOT) |
                                            (14'd1 << PHI2) | (14'd1 << PHI3) |
                                            (14'd1 << STIM) | (14'd1 << VALID) |
                                            (14'd1 << PHASE);

  // Pin, reading and run length
  localparam real VREF_LEVEL = 0.9;
  localparam int FIXED_CASES = 11;
  localparam int FIXED_PROBES = 6;
  localparam realtime WATCHDOG = 2s;

  // VALID falls, where the ADC samples, 100 us into phi3. That is 18 time
  // constants of the model's amplify loop at tt (5.6 us), so the model is
  // within 10 nV of its settled reading there. 1 uV is 0.04% of the smallest
  // reading (2.4 mV from a 1 mV step).
  localparam real VOUT_TOLERANCE = 1.0e-6;

  // Probe phase and sample instant, from the rise of STIM and of PHASE
  localparam realtime PROBE_PHASE = 4 * PERIOD;
  localparam realtime SAMPLE_DELAY = 2 * PERIOD;

  function automatic string output_name(input int index);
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
      BUSY: return "busy";
      PHASE: return "phase";
      IP_ZMODE: return "ip_zmode";
      default: return "ip_en";
    endcase
  endfunction

  function automatic string mode_name(input bit impedance);
    return impedance ? "impedance" : "charge balance";
  endfunction

  function automatic logic [13:0] mask(input int index);
    return 14'd1 << index;
  endfunction

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       trig = 1'b0;
  logic       zmode = 1'b0;
  logic [7:0] window = 8'd10;
  wire  [13:0] outputs;
  real        vin = 0.0;
  real        vref = VREF_LEVEL;
  real        vout;
  real        idd;

  seccds_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trig(trig), .zmode(zmode), .window(window),
      .phi1a(outputs[PHI1A]), .phi1a_bot(outputs[PHI1A_BOT]),
      .phi1b(outputs[PHI1B]), .phi1b_bot(outputs[PHI1B_BOT]),
      .phi2(outputs[PHI2]), .phi3(outputs[PHI3]),
      .phi_az(outputs[PHI_AZ]), .phi_c2(outputs[PHI_C2]),
      .stim(outputs[STIM]), .valid(outputs[VALID]), .busy(outputs[BUSY]),
      .phase(outputs[PHASE]), .ip_zmode(outputs[IP_ZMODE]), .ip_en(outputs[IP_EN]));

  seccds_model model (
      .VIN(vin), .VREF(vref), .VOUT(vout), .IDD(idd), .EN(outputs[IP_EN]),
      .PHI1A(outputs[PHI1A]), .PHI1A_BOT(outputs[PHI1A_BOT]),
      .PHI1B(outputs[PHI1B]), .PHI1B_BOT(outputs[PHI1B_BOT]),
      .PHI2(outputs[PHI2]), .PHI3(outputs[PHI3]),
      .PHI_AZ(outputs[PHI_AZ]), .PHI_C2(outputs[PHI_C2]),
      .ZMODE(outputs[IP_ZMODE]));

  // Clock
  // The period stays 50 us, and the duty cycle is changed between
  // conversions to show that the probe's samples stay symmetric.
  realtime high_time = HALF;
  realtime low_time = HALF;
  int      halves = 0;

  initial
    forever begin
      #(low_time) clk = 1'b1;
      #(high_time) clk = 1'b0;
    end

  always @(clk) halves++;

  int failures = 0;
  int count_failures = 0;
  int mismatches = 0;
  int rule_failures = 0;
  int rule_checks = 0;
  int reading_failures = 0;
  int violations_seen = 0;
  int checked_halves = 0;

  // Step tables
  // Lengths are in half clocks. The charge-balance window is 2W of them, and
  // the impedance probe is two phases of 8, each with its sample 4 in.
  function automatic logic [13:0] table_controls(int pos, int width, bit impedance);
    int cb_length[12];
    int z_length[18];
    int first, step, steps, offset;
    logic [13:0] c;

    cb_length = '{6, 1, 2 * width, 2, 6, 1, 2, 1, 1, 4, 1, 1};
    z_length = '{1, 1, 3, 2, 2, 1, 3, 2, 2, 2, 6, 1, 2, 1, 1, 4, 1, 1};
    steps = impedance ? 18 : 12;
    first = 0;
    for (step = 0; step < steps; step++) begin
      if (pos < first + (impedance ? z_length[step] : cb_length[step])) break;
      first += impedance ? z_length[step] : cb_length[step];
    end
    offset = pos - first;
    if (step == steps) return IDLE;

    // Both modes share the steps from the settling after the window, where
    // the probe has no sample
    if (impedance) step = (step >= 9) ? step - 6 : step + 100;

    c = '0;
    case (step)
      0: begin
        c[PHI1A] = 1; c[PHI1A_BOT] = offset < 4; c[PHI_AZ] = 1; c[PHI_C2] = 1;
      end
      1: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; end
      2: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; end
      3: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; end
      4: begin
        c[PHI1B] = !impedance; c[PHI1B_BOT] = !impedance && offset < 4;
        c[PHI_AZ] = 1; c[PHI_C2] = 1;
      end
      5: c[PHI_AZ] = 1;
      6: begin c[PHI2] = 1; c[PHI_AZ] = 1; end
      7: c[PHI_AZ] = 1;
      8: ;
      9: begin c[PHI3] = 1; c[PHI_C2] = 1; c[VALID] = offset >= 2; end
      10: begin c[PHI3] = 1; c[PHI_C2] = 1; end
      11: c[PHI_C2] = 1;

      // Probe
      100: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; end
      101: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; end
      102: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHI1A] = 1; c[PHI1A_BOT] = 1; end
      103: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHI1A] = 1; end
      104: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; end
      105: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHASE] = 1; end
      106: begin
        c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHASE] = 1; c[PHI1B] = 1; c[PHI1B_BOT] = 1;
      end
      107: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHASE] = 1; c[PHI1B] = 1; end
      108: begin c[PHI_AZ] = 1; c[PHI_C2] = 1; c[STIM] = 1; c[PHASE] = 1; end
      default: return IDLE;
    endcase
    c[BUSY] = 1;
    return c;
  endfunction

  function automatic int window_start(bit impedance);
    return impedance ? 1 : 7;
  endfunction

  function automatic int window_halves(int width, bit impedance);
    return impedance ? 16 : 2 * width;
  endfunction

  function automatic int conversion_halves(int width, bit impedance);
    return window_start(impedance) + window_halves(width, impedance) + 19;
  endfunction

  function automatic int transfer_start(int width, bit impedance);
    return window_start(impedance) + window_halves(width, impedance) + 9;
  endfunction

  function automatic bit in_window(int pos, int width, bit impedance);
    return pos >= window_start(impedance) && pos < window_start(impedance) + window_halves(width, impedance);
  endfunction

  // Reference model
  // en reaches the model through two rising clock edges, as through the
  // design's synchroniser: en_seen is what a rising edge decides on, and
  // en_held what the design holds until the next rising edge. A trig edge
  // reaches the model at the third rising clock edge after it, and edges up
  // to the fourth are merged with it. An edge is dropped until en_seen has
  // been high at two rising edges, which is the fourth rising edge after en
  // rose. zmode is taken on the falling edge before a conversion's first
  // rising edge.
  logic [13:0] expected = IDLE;
  bit  model_running = 0;
  bit  model_draining = 0;
  bit  model_ending = 0;
  bit  model_impedance = 0;
  bit  zmode_taken = 0;
  bit  model_power = 0;
  int  model_pos = 0;
  int  model_width = 1;
  int  model_en_count = 0;
  bit  en_sampled = 0;
  bit  en_held = 0;
  bit  trig_pending = 0;
  int  trig_age = 0;
  int  model_starts = 0;

  always @(posedge trig)
    if (rst_n && model_en_count >= 2 && !trig_pending) begin
      trig_pending = 1;
      trig_age = 0;
    end

  always @(posedge clk) begin
    bit request, released, en_seen;
    logic [13:0] previous;

    en_seen = en_held;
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
      model_impedance = 0;
      trig_pending = 0;
    end else if (model_running) begin
      model_pos++;
      if (model_pos == conversion_halves(model_width, model_impedance)) model_running = 0;
      else if (in_window(model_pos, model_width, model_impedance)) begin
        if (!en_seen) model_draining = 1;
      end else if (model_draining) model_running = 0;
      else if (!en_seen && model_pos <= transfer_start(model_width, model_impedance)) begin
        model_running = 0;
        released = 1;
      end
    end else if (request && !model_ending && en_seen && model_en_count >= 2) begin
      model_running = 1;
      model_draining = 0;
      model_pos = 0;
      model_width = (window == 0) ? 1 : window;
      model_impedance = zmode_taken;
      model_starts++;
    end
    model_ending = 0;

    if (rst_n) begin
      model_en_count = en_seen ? ((model_en_count < 2) ? model_en_count + 1 : 2) : 0;
      model_power = en_seen ||
                    model_running && model_pos >= transfer_start(model_width, model_impedance);
      en_held = en_sampled;
      en_sampled = en;
    end else begin
      model_power = 0;
      en_held = 0;
      en_sampled = 0;
    end

    previous = expected;
    if (model_running) expected = table_controls(model_pos, model_width, model_impedance);
    else if (released) expected = previous & RELEASE_KEEP;
    else expected = IDLE;
    expected[IP_ZMODE] = model_impedance;
    expected[IP_EN] = model_power;
  end

  // A conversion that has not started its window, or is draining it, ends on
  // a falling edge; the design still counts it busy until the next rising edge.
  always @(negedge clk) begin
    if (model_running) begin
      model_pos++;
      if (model_draining && !in_window(model_pos, model_width, model_impedance)) begin
        model_running = 0;
        model_ending = 1;
      end else if (model_pos == window_start(model_impedance) && !en_held) begin
        model_running = 0;
        model_ending = 1;
      end
    end
    expected[CONTROLS-1:0] = model_running ? table_controls(model_pos, model_width, model_impedance)
                                           : IDLE;

    // Take zmode if the next rising edge starts a conversion
    if (rst_n && trig_pending && trig_age == 2 && !model_running && !model_ending && en_held &&
        model_en_count >= 2) begin
      zmode_taken = zmode;
      expected[IP_ZMODE] = zmode;
    end
  end

  // Compare every output in the middle of every half clock
  bit checking = 0;

  task automatic rule(input bit ok, input string text);
    rule_checks++;
    if (!ok) begin
      rule_failures++;
      $display("  RULE at %0.2f us: %s", $realtime / 1000.0, text);
    end
  endtask

  always @(clk) begin
    #((clk ? high_time : low_time) / 2);
    if (checking) begin
      checked_halves++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== expected[i]) begin
          mismatches++;
          $display("  MISMATCH at %0.2f us: %s = %b, model %b (model position %0d, window %0d, %s)",
                   $realtime / 1000.0, output_name(i), outputs[i], expected[i], model_pos,
                   model_width, mode_name(model_impedance));
        end
    end
  end

  // Pin stimulus
  // Each conversion takes the next level before it starts, first from the
  // fixed list and then at random from a fixed seed. A charge-balance
  // conversion steps the pin while STIM is high, with an overshoot that the
  // samples must not see. An impedance probe drives the pin as a current of
  // either sign through the tissue resistor and the blocking capacitor, from
  // STIM and PHASE as the stimulator does, and holds the second sample's
  // level after it, since the model's expected reading takes that level for
  // the transfer.
  real fixed_level[FIXED_CASES] = '{0.9, 0.9, 0.4, 1.4, 0.4, 1.4, 0.4, 1.4, 1.4, 0.4, 0.9};
  real fixed_step[FIXED_CASES] = '{1.0e-3, -1.0e-3, 10.0e-3, -10.0e-3, 100.0e-3, -100.0e-3,
                                   200.0e-3, -200.0e-3, 200.0e-3, -200.0e-3, 0.0};
  real fixed_tissue[FIXED_PROBES] = '{200.0, 200.0, 1000.0, 5000.0, 5000.0, 2000.0};
  real fixed_blocking[FIXED_PROBES] = '{0.9e-6, 1.1e-6, 1.0e-6, 0.9e-6, 1.1e-6, 1.0e-6};
  real fixed_probe[FIXED_PROBES] = '{0.4, -0.6, 0.8, 1.0, -0.4, -1.0};
  int  stimulus_seed = 1729;
  int  case_index = 0;
  int  probe_index = 0;
  real pin_before;
  real pin_after;
  real step_volts;
  real sample_a;
  real sample_b;
  real lowest_step = 1.0;
  real highest_step = -1.0;
  real lowest_tissue = 1.0e9;
  real highest_tissue = 0.0;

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
    sample_a = pin_before;
    sample_b = pin_before;
    vin = pin_before;
  endtask

  initial next_case();

  always @(negedge outputs[BUSY]) if (checking) next_case();

  // Pin level t into a probe of dV = 2 I R, with PHASE risen at reversal
  function automatic real probe_level(real level, real current, real tissue, real blocking,
                                      realtime t, realtime reversal, bit second);
    if (!second) return level - current * tissue - current * t * 1.0e-9 / blocking;
    return level + current * tissue - current * reversal * 1.0e-9 / blocking
           + current * (t - reversal) * 1.0e-9 / blocking;
  endfunction

  realtime reversal_time = 0;

  always @(posedge outputs[PHASE]) reversal_time = $realtime;

  always @(posedge outputs[STIM]) begin
    if (!model_impedance) begin
      pin_after = pin_before + step_volts;
      sample_b = pin_after;
      #1us vin = pin_after + step_volts;
      #9us vin = pin_after;
    end else begin
      realtime started, reversal, t;
      real tissue, blocking, probe_volts, current;

      // Take the next probe
      if (probe_index < FIXED_PROBES) begin
        tissue = fixed_tissue[probe_index];
        blocking = fixed_blocking[probe_index];
        probe_volts = fixed_probe[probe_index];
      end else begin
        tissue = $dist_uniform(stimulus_seed, 1000, 5000);
        blocking = $dist_uniform(stimulus_seed, 900, 1100) * 1.0e-9;
        probe_volts = $dist_uniform(stimulus_seed, 400, 1000) * 1.0e-3;
        if ($dist_uniform(stimulus_seed, 0, 1) == 1) probe_volts = -probe_volts;
      end
      probe_index++;
      if (tissue < lowest_tissue) lowest_tissue = tissue;
      if (tissue > highest_tissue) highest_tissue = tissue;
      current = probe_volts / (2.0 * tissue);
      sample_a = probe_level(pin_before, current, tissue, blocking, SAMPLE_DELAY, PROBE_PHASE, 0);
      sample_b = probe_level(pin_before, current, tissue, blocking, PROBE_PHASE + SAMPLE_DELAY,
                             PROBE_PHASE, 1);

      // Step the pin every 5 us, 2.5 us off the clock edges
      // Each step takes the level at the middle of the next 5 us, so a sample
      // on a clock edge sees the level at that edge.
      started = $realtime;
      reversal = PROBE_PHASE;
      #2.5us;
      while (outputs[STIM]) begin
        t = $realtime - started + 2.5us;
        if (outputs[PHASE]) reversal = reversal_time - started;
        vin = probe_level(pin_before, current, tissue, blocking, t, reversal, outputs[PHASE]);
        #5us;
      end
      vin = sample_b;
    end
  end

  // Check the reading at every VALID
  // Every VALID carries a reading, also one whose en fell after the transfer
  // started, since the blocks stay powered until the conversion ends.
  int  readings = 0;
  int  fixed_readings = 0;
  int  probe_readings = 0;
  int  readings_after_en = 0;
  real largest_error = 0.0;
  bit  conversion_stepped = 0;

  always @(negedge outputs[VALID]) if (checking) begin
    real reading, error;
    #1;
    reading = model.expected_vout(sample_a, sample_b, vref);
    error = vout - reading;
    if (error < 0.0) error = -error;
    readings++;
    if (!en) readings_after_en++;
    if (outputs[IP_ZMODE]) probe_readings++;
    else begin
      if (case_index <= FIXED_CASES) fixed_readings++;
      if (step_volts < lowest_step) lowest_step = step_volts;
      if (step_volts > highest_step) highest_step = step_volts;
    end
    if (error > largest_error) largest_error = error;
    if (!conversion_stepped) begin
      reading_failures++;
      $display("  VOUT at %0.2f us: valid in a conversion without a stimulation window", $realtime / 1000.0);
    end else if (error > VOUT_TOLERANCE) begin
      reading_failures++;
      $display("  VOUT at %0.2f us: %0.7f V, model expects %0.7f V for samples %0.4f and %0.4f V (%s)",
               $realtime / 1000.0, vout, reading, sample_a, sample_b,
               mode_name(outputs[IP_ZMODE]));
    end
  end

  // Count every control state outside the model's equations
  always @(model.violations)
    while (violations_seen < model.violations) begin
      violations_seen++;
      $display("  MODEL at %0.2f us: control state outside the model's equations", $realtime / 1000.0);
    end

  // Watch the phase rules on every clock edge and every output change
  // Times of change are kept both in time and as the count of clock edges,
  // so that the half-clock rules hold whatever the duty cycle.
  logic [13:0] last_outputs;
  logic [13:0] apart[2][OUTPUTS];
  realtime last_rise[OUTPUTS];
  realtime last_fall[OUTPUTS];
  int      rise_half[OUTPUTS];
  int      fall_half[OUTPUTS];
  realtime last_clock_edge = -1s;
  realtime last_clock_rise = -1s;
  bit      en_at_rise[3] = '{0, 0, 0};
  int busy_rises = 0;
  int probe_conversions = 0;
  int stopped_conversions = 0;
  int conversion_span = 1;
  bit conversion_impedance = 0;
  bit conversion_valid = 0;
  bit conversion_en_low = 0;
  bit conversion_transferred = 0;
  bit conversion_valid_fell = 0;
  realtime stim_rise_time = 0;
  realtime phase_rise_time = 0;
  realtime sample_a_time = 0;
  int mode_change_half = -10;
  int last_stim_halves = 0;
  int last_phase_halves = 0;
  int symmetric_probes = 0;
  int held_windows[2] = '{0, 0};

  task automatic keep_apart(input bit impedance, input int index, input logic [13:0] others);
    apart[impedance][index] |= others;
    for (int i = 0; i < OUTPUTS; i++)
      if (others[i]) apart[impedance][i][index] = 1'b1;
  endtask

  initial begin
    for (int i = 0; i < OUTPUTS; i++) begin
      last_rise[i] = -1s;
      last_fall[i] = -1s;
      rise_half[i] = -10;
      fall_half[i] = -10;
      apart[0][i] = '0;
      apart[1][i] = '0;
    end

    // Pairs that no step of the charge-balance table closes together
    keep_apart(0, PHI1A, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(0, PHI1A_BOT, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(0, PHI1B, mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(0, PHI1B_BOT, mask(PHI2) | mask(PHI3) | mask(STIM) | mask(VALID));
    keep_apart(0, PHI2, mask(PHI3) | mask(PHI_C2) | mask(STIM) | mask(VALID));
    keep_apart(0, PHI3, mask(PHI_AZ) | mask(STIM));
    keep_apart(0, PHI_AZ, mask(VALID));
    keep_apart(0, STIM, mask(VALID));

    // The probe samples inside STIM, and PHASE keeps clear of the first sample
    keep_apart(1, PHI1A, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(VALID) | mask(PHASE));
    keep_apart(1, PHI1A_BOT, mask(PHI1B) | mask(PHI1B_BOT) | mask(PHI2) | mask(PHI3) | mask(VALID) | mask(PHASE));
    keep_apart(1, PHI1B, mask(PHI2) | mask(PHI3) | mask(VALID));
    keep_apart(1, PHI1B_BOT, mask(PHI2) | mask(PHI3) | mask(VALID));
    keep_apart(1, PHI2, mask(PHI3) | mask(PHI_C2) | mask(STIM) | mask(VALID) | mask(PHASE));
    keep_apart(1, PHI3, mask(PHI_AZ) | mask(STIM) | mask(PHASE));
    keep_apart(1, PHI_AZ, mask(VALID));
    keep_apart(1, STIM, mask(VALID));
    keep_apart(1, PHASE, mask(VALID));
  end

  function automatic int apart_pairs(input bit impedance);
    int count = 0;
    for (int a = 0; a < OUTPUTS; a++)
      for (int b = a + 1; b < OUTPUTS; b++) count += apart[impedance][a][b];
    return count;
  endfunction

  always @(clk) last_clock_edge = $realtime;

  always @(posedge clk) begin
    last_clock_rise = $realtime;
    en_at_rise[2] = en_at_rise[1];
    en_at_rise[1] = en_at_rise[0];
    en_at_rise[0] = en;
  end

  always @(outputs or clk) begin
    bit at_edge, at_rise, at_fall, transferred;
    logic [13:0] rose, fell, changed;
    bit mode;

    #1;
    if (checking) begin
      at_edge = last_clock_edge == $realtime - 1;
      at_rise = at_edge && clk === 1'b1 && last_clock_rise == $realtime - 1;
      at_fall = at_edge && clk === 1'b0;
      rose = outputs & ~last_outputs;
      fell = ~outputs & last_outputs;
      changed = rose | fell;
      for (int i = 0; i < OUTPUTS; i++)
        if (changed[i]) begin
          rule(last_rise[i] < $realtime - 1us && last_fall[i] < $realtime - 1us,
               {output_name(i), " changed twice within 1 us"});
          rule(at_edge, {output_name(i), " changed away from a clock edge"});
          if (outputs[i]) begin
            last_rise[i] = $realtime;
            rise_half[i] = halves;
          end else begin
            last_fall[i] = $realtime;
            fall_half[i] = halves;
          end
        end

      // Mode of the conversion, as the IP is told it
      if (rose[BUSY]) begin
        busy_rises++;
        conversion_impedance = outputs[IP_ZMODE];
        if (conversion_impedance) probe_conversions++;
        conversion_span = (window == 0) ? 1 : window;
        conversion_valid = 0;
        conversion_en_low = 0;
        conversion_transferred = 0;
        conversion_valid_fell = 0;
        conversion_stepped = 0;
      end
      mode = conversion_impedance;

      // Pairs kept apart, with a half clock between them
      for (int a = 0; a < OUTPUTS; a++)
        for (int b = a + 1; b < OUTPUTS; b++)
          if (apart[mode][a][b])
            rule(!(outputs[a] && outputs[b]), {output_name(a), " and ", output_name(b), " high together"});
      for (int a = 0; a < OUTPUTS; a++)
        if (rose[a])
          for (int b = 0; b < OUTPUTS; b++)
            if (apart[mode][a][b])
              rule(fall_half[b] < halves,
                   {output_name(a), " rose less than a half clock after ", output_name(b), " fell"});

      // Switches that only close with others
      rule(!outputs[PHI1A_BOT] || outputs[PHI1A], "phi1a_bot high without phi1a");
      rule(!outputs[PHI1B_BOT] || outputs[PHI1B], "phi1b_bot high without phi1b");
      rule(!(outputs[PHI1A] || outputs[PHI1B]) || (outputs[PHI_AZ] && outputs[PHI_C2]),
           "a sampling switch closed without phi_az and phi_c2");
      rule(!outputs[PHI2] || outputs[PHI_AZ], "phi2 high without phi_az");
      rule(!outputs[PHI3] || outputs[PHI_C2], "phi3 high without phi_c2");
      rule(!outputs[VALID] || outputs[PHI3], "valid high without phi3");
      rule(!outputs[VALID] || outputs[BUSY], "valid high without busy");
      rule(!outputs[PHASE] || outputs[STIM], "phase high without stim");
      rule(!outputs[PHASE] || conversion_impedance, "phase high in a charge-balance conversion");
      rule(outputs[BUSY] || (outputs & CONVERSION_ONLY) == '0,
           $sformatf("outputs %b with busy low", outputs));

      // Bottom plates open first
      if (fell[PHI1A]) rule(fall_half[PHI1A_BOT] < halves, "phi1a_bot fell less than a half clock before phi1a");
      if (fell[PHI1B]) rule(fall_half[PHI1B_BOT] < halves, "phi1b_bot fell less than a half clock before phi1b");

      // Mode changed only while idle, half a clock before a conversion starts
      if (at_edge && mode_change_half == halves - 1)
        rule(rose[BUSY], "ip_zmode changed without a conversion starting half a clock later");
      if (changed[IP_ZMODE]) begin
        mode_change_half = halves;
        rule(at_fall && outputs[CONTROLS-1:0] == IDLE[CONTROLS-1:0],
             "ip_zmode changed other than on a falling edge with the sequencer idle");
      end

      // Power from a register
      if (changed[IP_EN]) rule(at_rise, "ip_en changed other than on a rising clock edge");

      // en as the design's synchroniser gives it: en_at_rise[2] at a rising
      // edge, en_at_rise[1] until the next one
      if (last_outputs[BUSY] && (at_rise && !en_at_rise[2] || at_fall && !en_at_rise[1]))
        conversion_en_low = 1;
      transferred = conversion_transferred;
      if (at_rise && !en_at_rise[2])
        rule(!outputs[BUSY] || outputs[STIM] || transferred,
             "busy outside the window and before the transfer at a rising edge with en low");
      if (rose[STIM]) rule(en_at_rise[1], "stim rose after the synchronised en fell");

      // Power from the transfer until VALID has fallen
      if (rose[PHI2]) conversion_transferred = 1;
      if (conversion_transferred && !conversion_valid_fell)
        rule(outputs[IP_EN], "ip_en low between the transfer and the fall of valid");

      // Start and end of a conversion
      if (fell[BUSY]) begin
        if (!conversion_valid) stopped_conversions++;
        if (at_fall && !conversion_stepped) held_windows[conversion_impedance]++;
        if (!conversion_en_low || conversion_transferred) begin
          rule(conversion_valid, "conversion ended without valid, with en high or after the transfer");
          rule(halves - rise_half[BUSY] == conversion_halves(conversion_span, conversion_impedance),
               $sformatf("conversion of %0d half clocks with a window of %0d (%s)",
                         halves - rise_half[BUSY], conversion_span, mode_name(conversion_impedance)));
        end
      end

      // Stimulation window after its gap, and the pin settling after it
      if (rose[STIM]) begin
        conversion_stepped = 1;
        stim_rise_time = $realtime;
        if (conversion_impedance)
          rule(rise_half[BUSY] == halves - 1, "stim rose other than a half clock after busy in a probe");
        else
          rule(fall_half[PHI1A] == halves - 1, "stim rose other than a half clock after phi1a fell");
      end
      if (fell[STIM]) begin
        last_stim_halves = halves - rise_half[STIM];
        rule(last_stim_halves == window_halves(conversion_span, conversion_impedance),
             $sformatf("stim high for %0d half clocks with a window of %0d (%s)", last_stim_halves,
                       conversion_span, mode_name(conversion_impedance)));
      end
      if (rose[PHI1B] && !conversion_impedance)
        rule(fall_half[STIM] == halves - 2, "phi1b rose other than a clock after stim fell");
      if (rose[PHI2])
        rule(fall_half[STIM] == halves - 9, "phi2 rose other than four and a half clocks after stim fell");

      // Probe phases and their samples
      // The sample instants are checked in time, so that a skewed clock shows
      // any interval that is not a whole number of clocks.
      if (conversion_impedance) begin
        if (rose[PHI1A]) rule(rise_half[STIM] == halves - 1, "phi1a rose other than a half clock after stim");
        if (fell[PHI1A_BOT]) begin
          sample_a_time = $realtime;
          rule($realtime - stim_rise_time == SAMPLE_DELAY, "phi1a_bot fell other than 2 clocks after stim rose");
        end
        if (rose[PHASE]) begin
          phase_rise_time = $realtime;
          rule($realtime - stim_rise_time == PROBE_PHASE, "phase rose other than 4 clocks after stim");
        end
        if (rose[PHI1B]) rule(rise_half[PHASE] == halves - 1, "phi1b rose other than a half clock after phase");
        if (fell[PHI1B_BOT]) begin
          rule($realtime - phase_rise_time == SAMPLE_DELAY, "phi1b_bot fell other than 2 clocks after phase rose");
          rule($realtime - phase_rise_time == phase_rise_time - sample_a_time,
               $sformatf("samples %0.2f us before and %0.2f us after phase rose",
                         (phase_rise_time - sample_a_time) / 1000.0, ($realtime - phase_rise_time) / 1000.0));
          if ($realtime - phase_rise_time == phase_rise_time - sample_a_time) symmetric_probes++;
        end
        if (fell[PHASE]) begin
          last_phase_halves = halves - rise_half[PHASE];
          rule(fell[STIM], "phase fell without stim");
          rule($realtime - phase_rise_time == PROBE_PHASE, "phase high other than 4 clocks");
        end
      end

      // VALID in the second clock of amplify, then the hold
      if (rose[VALID]) begin
        rule(rise_half[PHI3] == halves - 2, "valid rose other than a clock after phi3");
        rule(!conversion_valid, "second valid in one conversion");
        rule(conversion_transferred, "valid rose without a transfer");
        conversion_valid = 1;
      end
      if (fell[VALID]) begin
        conversion_valid_fell = 1;
        rule(rise_half[VALID] == halves - 2, "valid high other than one clock");
      end
      if (fell[PHI3] && conversion_valid)
        rule(fall_half[VALID] == halves - 1, "phi3 fell other than a half clock after valid");
    end
    last_outputs = outputs;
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
    after_rise(8);
  endtask

  task automatic wait_idle();
    @(posedge clk);
    while (outputs[BUSY] || model_running || trig_pending) @(posedge clk);
    after_rise(2);
  endtask

  task automatic expect_count(input int got, input int want, input string text);
    if (got != want) begin
      count_failures++;
      $display("  FAIL %s: %0d, expected %0d", text, got, want);
    end
  endtask

  task automatic convert(input logic [7:0] width, input bit impedance = 0);
    int rises, read;
    window = width;
    zmode = impedance;
    rises = busy_rises;
    read = readings;
    pulse_trig(10us);
    after_rise(3);
    wait_idle();
    expect_count(busy_rises - rises, 1, $sformatf("conversions started, window %0d, zmode %0d", width, impedance));
    expect_count(readings - read, 1, $sformatf("readings, window %0d, zmode %0d", width, impedance));
  endtask

  task automatic skew_clock(input realtime high);
    @(posedge clk);
    #1us;
    high_time = high;
    low_time = PERIOD - high;
    after_rise(2);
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
    int rises, read, probes, held;
    bit transferred;

    $display("seccds_seq bench: reference model against the design at every half clock, driving the real-number model");
    last_outputs = outputs;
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

    // Read each fixed probe, whatever the window input
    for (int i = 0; i < FIXED_PROBES; i++) convert((i % 2) ? 8'd0 : 8'd10, 1);
    convert(8'd1, 1);
    convert(8'd255, 1);
    report("fixed probes with windows 10, 0, 1 and 255");

    // Change zmode between conversions
    convert(8'd2, 0);
    convert(8'd2, 1);
    convert(8'd3, 0);
    convert(8'd0, 1);
    convert(8'd1, 1);
    convert(8'd1, 0);
    report("zmode changed between conversions");

    // Change zmode inside a conversion
    for (int mode = 0; mode < 2; mode++)
      for (int delay = 0; delay < 20; delay += 3) begin
        window = 8'd4;
        zmode = mode;
        rises = busy_rises;
        read = readings;
        pulse_trig(3us);
        @(posedge outputs[BUSY]);
        after_rise(delay);
        zmode = !mode;
        wait_idle();
        expect_count(busy_rises - rises, 1, "conversions with zmode changed inside");
        expect_count(readings - read, 1, "readings with zmode changed inside");
      end
    report("zmode changed inside a conversion");

    // Skew the clock both ways
    for (int i = 0; i < 2; i++) begin
      skew_clock(i == 0 ? 15us : 35us);
      probes = symmetric_probes;
      for (int n = 0; n < 3; n++) convert(8'd3, 1);
      convert(8'd3, 0);
      convert(8'd1, 0);
      expect_count(symmetric_probes - probes, 3,
                   $sformatf("probes with symmetric samples at a %0d us high time", i == 0 ? 15 : 35));
    end
    skew_clock(HALF);
    report("clock high for 15 us and for 35 us");

    // Hold trig over a whole conversion
    window = 8'd3;
    zmode = 1'b0;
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
    for (int mode = 0; mode < 2; mode++) begin
      window = 8'd10;
      zmode = mode;
      rises = busy_rises;
      pulse_trig(10us);
      after_rise(6);
      pulse_trig(1us);
      after_rise(10);
      trig = 1'b1;
      after_rise(12);
      trig = 1'b0;
      wait_idle();
      expect_count(busy_rises - rises, 1, $sformatf("conversions with trig while busy, zmode %0d", mode));
    end
    report("trig while busy");

    // Trig before en is ready
    zmode = 1'b0;
    en = 1'b0;
    after_rise(4);
    for (int early = 0; early < 4; early++) begin
      rises = busy_rises;
      en = 1'b1;
      after_rise(early);
      pulse_trig(1us);
      after_rise(12);
      expect_count(busy_rises - rises, 0, $sformatf("conversions from trig %0d clocks after en rose", early));
      en = 1'b0;
      after_rise(4);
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

    // A trig after the fourth rising edge of en is taken
    en = 1'b0;
    after_rise(4);
    rises = busy_rises;
    en = 1'b1;
    after_rise(4);
    pulse_trig(1us);
    wait_idle();
    expect_count(busy_rises - rises, 1, "conversions from trig 4 clocks after en rose");
    report("trig before en is ready");

    // Drop en at every half clock of a conversion
    // Once phi2 has risen, the conversion must still give its reading.
    for (int mode = 0; mode < 2; mode++)
      for (int width = 1; width <= (mode ? 1 : 3); width++) begin
        window = width;
        zmode = mode;
        for (int stop = 0; stop < conversion_halves(width, mode); stop++) begin
          rises = busy_rises;
          read = readings;
          pulse_trig(3us);
          @(posedge outputs[BUSY]);
          repeat (stop) @(clk);
          #5us;
          en = 1'b0;
          transferred = conversion_transferred;
          after_rise(2 + 2 * width);
          wait_idle();
          en = 1'b1;
          after_rise(8);
          expect_count(busy_rises - rises, 1, "conversions with en dropped");
          if (transferred)
            expect_count(readings - read, 1,
                         $sformatf("readings with en dropped after the transfer, half clock %0d, zmode %0d", stop, mode));
        end
      end
    report("en low at every half clock of both modes");

    // Drop en at every half clock from trig to the window
    // en that falls after the start decision but before STIM rises must hold
    // the window back, so that no probe or step starts on powered-down blocks.
    for (int mode = 0; mode < 2; mode++) begin
      window = 8'd1;
      zmode = mode;
      held = held_windows[mode];
      for (int stop = 0; stop < 14; stop++) begin
        pulse_trig(3us);
        repeat (stop) @(clk);
        #5us;
        en = 1'b0;
        wait_idle();
        en = 1'b1;
        after_rise(8);
      end
      expect_count(held_windows[mode] - held > 0, 1, $sformatf("windows held back by en, zmode %0d", mode));
    end
    report("en low between trig and the window");

    // Drop en just after VALID rises
    for (int mode = 0; mode < 2; mode++) begin
      window = 8'd2;
      zmode = mode;
      read = readings;
      pulse_trig(3us);
      @(posedge outputs[VALID]);
      #5us;
      en = 1'b0;
      wait_idle();
      expect_count(readings - read, 1, $sformatf("readings with en dropped 5 us after valid rose, zmode %0d", mode));
      expect_count(outputs[IP_EN], 0, "ip_en after a conversion that en left");
      en = 1'b1;
      after_rise(8);
    end
    report("en low just after valid rose");

    // Drop en in the window, raise it and trig again
    for (int mode = 0; mode < 2; mode++) begin
      window = 8'd20;
      zmode = mode;
      rises = busy_rises;
      pulse_trig(3us);
      after_rise(mode ? 5 : 10);
      en = 1'b0;
      after_rise(2);
      en = 1'b1;
      after_rise(mode ? 2 : 6);
      pulse_trig(1us);
      after_rise(1);
      expect_count(outputs[STIM], 1, "stim high until the window ends");
      expect_count(outputs[PHASE], mode, "phase high until the window ends");
      wait_idle();
      expect_count(last_stim_halves, mode ? 16 : 40, "stim half clocks after en fell in the window");
      if (mode) expect_count(last_phase_halves, 8, "phase half clocks after en fell in the probe");
      expect_count(busy_rises - rises, 1, "conversions with a trig during the window after en fell");
      after_rise(4);
      convert(8'd10, mode);
    end
    report("en low in the window");

    // Drive random inputs
    for (int i = 0; i < 600; i++) begin
      @(posedge clk);
      #($urandom_range(2, 48) * 1us);
      case ($urandom_range(0, 10))
        0: en = ~en;
        1, 2, 3: pulse_trig($urandom_range(1, 20) * 1us);
        4: window = $urandom_range(0, 6);
        5: zmode = ~zmode;
        default: ;
      endcase
    end
    en = 1'b1;
    wait_idle();
    after_rise(6);
    report("random inputs");

    // Read random pin steps and probes
    for (int i = 0; i < 24; i++) convert($urandom_range(0, 8), $urandom_range(0, 1));
    report("random pin steps and probes");

    checking = 0;
    expect_count(busy_rises, model_starts, "design conversions against reference starts");
    failures = count_failures + mismatches + rule_failures + reading_failures + violations_seen;
    $display("failures = %0d", failures);
    $display("ran %0d conversions (%0d probes, %0d stopped by en before valid), checked %0d readings against the model (%0d after en fell, %0d fixed and %0d random pin steps from %0.1f to %0.1f mV, %0d probes through %0.0f to %0.0f ohm, largest error %0.1e V)",
             busy_rises, probe_conversions, stopped_conversions, readings, readings_after_en,
             fixed_readings, readings - fixed_readings - probe_readings, lowest_step * 1.0e3,
             highest_step * 1.0e3, probe_readings, lowest_tissue, highest_tissue, largest_error);
    $display("compared %0d half clocks with the cycle reference, made %0d phase-rule checks (%0d charge-balance and %0d impedance pairs kept apart), %0d probes with symmetric samples, %0d model violations",
             checked_halves, rule_checks, apart_pairs(0), apart_pairs(1), symmetric_probes,
             violations_seen);
    $display("held back %0d charge-balance windows and %0d probes whose en fell before STIM rose",
             held_windows[0], held_windows[1]);
    $display("end of seccds_seq bench");
    $finish;
  end

endmodule
