// seccds real-number model

`timescale 1ns / 1ps

module seccds_model #(
    // Defaults are the model bench's figures at tt (1.8 V, 37 C).
    // capacitor array, effective values (F)
    parameter real C1A = 6.00e-12,
    parameter real C1B = 6.00e-12,
    parameter real C2 = 4.50e-12,
    parameter real C3 = 0.750e-12,
    // C3z, which the impedance mode adds beside C3 (F)
    parameter real C3Z = 3.75e-12,
    // loads to ground: island a and b without C2, C2's plates, the summing node,
    // and C3z's capm plate, which joins the summing node in the impedance mode
    parameter real CPA = 50.6e-15,
    parameter real CPB = 23.2e-15,
    parameter real CPA2 = 8.3e-15,
    parameter real CPB2 = 59.1e-15,
    parameter real CS = 13.4e-15,
    parameter real CZ = 7.3e-15,
    // OTA gain at low frequency (V/V), and the phi3 loop's closed-loop time constant
    // in the charge-balance and the impedance mode (s)
    parameter real OTA_GAIN = 19400.0,
    parameter real TAU_AMPLIFY = 5.6e-6,
    parameter real TAU_AMPLIFY_Z = 1.6e-6,
    // autozero loop time constant (s)
    // It serves both modes, since C3z on S moves the autozero loop's crossing by
    // about 5% in the stability bench.
    parameter real TAU_AUTOZERO = 0.84e-6,
    // offsets: OTA input, buffer, and what injection leaves at the output (V)
    parameter real VOS_OTA = -12.5e-6,
    parameter real VOS_BUF = -6.1e-6,
    parameter real VOS_LEFT = 52.6e-6,
    // supply current disabled and enabled (A), charge of one switch's control edge (C)
    parameter real IDD_DISABLED = 2.7e-9,
    parameter real IDD_ENABLED = 15.4e-6,
    parameter real Q_GATE = 11.3e-15,
    // bias start-up after EN rises (s)
    parameter real T_START = 18.5e-6,
    // switches on each control, the hold pair counted with ZMODE
    parameter int GATES_PHI1A = 8,
    parameter int GATES_PHI1A_BOT = 8,
    parameter int GATES_PHI1B = 8,
    parameter int GATES_PHI1B_BOT = 8,
    parameter int GATES_PHI2 = 4,
    parameter int GATES_PHI3 = 1,
    parameter int GATES_PHI_AZ = 2,
    parameter int GATES_PHI_C2 = 2,
    parameter int GATES_ZMODE = 4,
    // time step of the output (s)
    parameter real STEP = 0.2e-6
) (
    input  real  VIN,
    input  real  VREF,
    output real  VOUT,
    output real  IDD,
    input  logic EN,
    input  logic PHI1A,
    input  logic PHI1A_BOT,
    input  logic PHI1B,
    input  logic PHI1B_BOT,
    input  logic PHI2,
    input  logic PHI3,
    input  logic PHI_AZ,
    input  logic PHI_C2,
    input  logic ZMODE
);

  localparam realtime SECOND = 1.0e9;
  localparam realtime EDGE_PULSE = 1.0e-6;

  // state
  real     q1a = 0.0;        // charge on C1a, pin plate side (C)
  real     q1b = 0.0;        // charge on C1b, pin plate side (C)
  real     v_az = 0.0;       // OTA output level at the end of autozero
  real     v_island_a = 0.0; // C2's plate A' at the end of the transfer
  real     v_island_b = 0.0; // C2's plate B' at the end of the transfer
  real     vout_level = 0.0;
  real     ota_level = 0.0;
  real     edge_current = 0.0;
  realtime enable_time = 0;
  int      violations = 0;

  assign VOUT = vout_level;
  assign IDD = (EN ? IDD_ENABLED : IDD_DISABLED) + edge_current;

  function automatic bit ready();
    return EN && ($realtime - enable_time) * 1.0e-9 >= T_START;
  endfunction

  // Feedback capacitance of the amplify step
  function automatic real feedback_capacitance(input bit impedance);
    return impedance ? C3 + C3Z : C3;
  endfunction

  // Transfer
  // The pin drives A and B to vt, and the islands a+A' and b+B' share charge
  // through C2. Solved for both islands:
  //   (C1a + C2 + Cpa + Cpa2) va' - C2 vb' = C1a vt - q1a + C2 (vaz - vref) + (Cpa + Cpa2) vaz
  //   (C1b + C2 + Cpb + Cpb2) vb' - C2 va' = C1b vt - q1b - C2 (vaz - vref) + (Cpb + Cpb2) vref
  // which leaves x = va' - vb' = C1 dV / (C1 + 2 C2) + Vos for equal C1 and no loads.
  function automatic real island_b_level(input real island_a, input real vt, input real charge_b,
                                         input real vaz, input real vref);
    return (C1B * vt - charge_b - C2 * (vaz - vref) + (CPB + CPB2) * vref + C2 * island_a)
           / (C1B + C2 + CPB + CPB2);
  endfunction

  function automatic real island_a_level(input real vt, input real charge_a, input real charge_b,
                                         input real vaz, input real vref);
    real a11, a22, b1, b2;
    a11 = C1A + C2 + CPA + CPA2;
    a22 = C1B + C2 + CPB + CPB2;
    b1 = C1A * vt - charge_a + C2 * (vaz - vref) + (CPA + CPA2) * vaz;
    b2 = C1B * vt - charge_b - C2 * (vaz - vref) + (CPB + CPB2) * vref;
    return (b1 * a22 + C2 * b2) / (a11 * a22 - C2 * C2);
  endfunction

  // Amplify
  // C2 returns to S and VREF and the feedback capacitance C3' (C3, or C3 + C3z in the
  // impedance mode), which held Vos, takes its charge:
  //   VOUT = VREF - (C2 (x - Vos) + Cpa2 (va' - VREF - Vos)) / (C3' (1 + 1 / T))
  // with the loop gain T = A0 C3' / (C3' + C2 + Cpa2 + Cs), Cs growing by Cz with C3z.
  // The charge behind VOS_LEFT is taken as the same in both modes, so it spreads over
  // C3 + C3z in the impedance mode.
  function automatic real amplify_target(input real island_a, input real island_b,
                                         input real vaz, input real vref, input bit impedance);
    real x, vos, charge, loop_gain, feedback, summing_load;
    x = island_a - island_b;
    vos = vaz - vref;
    feedback = feedback_capacitance(impedance);
    summing_load = impedance ? CS + CZ : CS;
    charge = C2 * (x - vos) + CPA2 * (island_a - vref - vos);
    loop_gain = OTA_GAIN * feedback / (feedback + C2 + CPA2 + summing_load);
    return vref - charge / (feedback * (1.0 + 1.0 / loop_gain)) + VOS_LEFT * C3 / feedback;
  endfunction

  // Expected reading of a conversion, settled, from the pin levels va and vb at the
  // two samples and vt in the transfer
  function automatic real expected_reading(input real va, input real vb, input real vt,
                                           input real vref, input bit impedance);
    real vaz, island_a, island_b;
    vaz = vref + VOS_OTA;
    island_a = island_a_level(vt, C1A * (va - vaz), C1B * (vb - vref), vaz, vref);
    island_b = island_b_level(island_a, vt, C1B * (vb - vref), vaz, vref);
    return amplify_target(island_a, island_b, vaz, vref, impedance);
  endfunction

  // Expected reading in the present mode with the pin held at vb from the second sample
  function automatic real expected_vout(input real va, input real vb, input real vref);
    return expected_reading(va, vb, vb, vref, ZMODE === 1'b1);
  endfunction

  // Sample C1a and C1b as their bottom-plate switches open
  always @(negedge PHI1A_BOT) begin
    v_az = ota_level;
    q1a = C1A * (VIN - v_az);
  end

  always @(negedge PHI1B_BOT) q1b = C1B * (VIN - VREF);

  // Close the islands at the end of the transfer
  always @(negedge PHI2) begin
    v_island_a = island_a_level(VIN, q1a, q1b, v_az, VREF);
    v_island_b = island_b_level(v_island_a, VIN, q1b, v_az, VREF);
  end

  // Track enable
  always @(posedge EN) enable_time = $realtime;

  // Step the loops
  // The target is piecewise constant over a step, so the first-order update is exact.
  always begin
    real target;
    bit  impedance;
    #(STEP * SECOND);
    impedance = ZMODE === 1'b1;
    if (!ready()) begin
      ota_level = 0.0;
      vout_level = 0.0;
    end else if (PHI3) begin
      target = amplify_target(v_island_a, v_island_b, v_az, VREF, impedance);
      vout_level = target + (vout_level - target)
                   * $exp(-STEP / (impedance ? TAU_AMPLIFY_Z : TAU_AMPLIFY));
      ota_level = vout_level - VOS_BUF;
    end else if (PHI_AZ) begin
      ota_level = VREF + VOS_OTA + (ota_level - VREF - VOS_OTA) * $exp(-STEP / TAU_AUTOZERO);
      vout_level = ota_level + VOS_BUF;
    end
  end

  // Switch drive current
  // Each edge of a control moves Q_GATE for every switch it drives, spread over 1 us.
  // The task blocks its caller for the pulse instead of forking it, because Icarus
  // hands a forked process the arguments of a later call of the task. A control
  // therefore misses an edge within 1 us of its last, and none changes that often.
  task automatic edge_charge(input int gates);
    edge_current = edge_current + gates * Q_GATE / EDGE_PULSE;
    #(EDGE_PULSE * SECOND);
    edge_current = edge_current - gates * Q_GATE / EDGE_PULSE;
  endtask

  always @(PHI1A) edge_charge(GATES_PHI1A);
  always @(PHI1A_BOT) edge_charge(GATES_PHI1A_BOT);
  always @(PHI1B) edge_charge(GATES_PHI1B);
  always @(PHI1B_BOT) edge_charge(GATES_PHI1B_BOT);
  always @(PHI2) edge_charge(GATES_PHI2);
  always @(PHI3) edge_charge(GATES_PHI3);
  always @(PHI_AZ) edge_charge(GATES_PHI_AZ);
  always @(PHI_C2) edge_charge(GATES_PHI_C2);
  always @(ZMODE) edge_charge(GATES_ZMODE);

  // Flag control states that the equations above do not cover
  task automatic flag(input bit bad, input string text);
    if (bad && EN) begin
      violations++;
      $display("seccds_model: %s at %0.3f us", text, $realtime / 1000.0);
    end
  endtask

  always @(PHI1A_BOT or PHI1B_BOT or PHI2 or PHI3 or PHI_AZ or PHI_C2) begin
    #0;
    flag(PHI2 && (PHI1A_BOT || PHI1B_BOT), "transfer with a bottom-plate switch closed");
    flag(PHI2 && PHI_C2, "transfer with C2 on the summing node");
    flag(PHI3 && (PHI_AZ || PHI2), "amplify during autozero or transfer");
    flag(PHI2 && !ready(), "transfer before the bias has started");
    flag((PHI2 || PHI3) && ZMODE !== 1'b0 && ZMODE !== 1'b1, "transfer or amplify with the mode unknown");
  end

  // The mode switches must change only in the idle state, where C3z is reset with C3
  always @(ZMODE) begin
    #0;
    flag(!PHI_AZ || !PHI_C2 || PHI1A || PHI1A_BOT || PHI1B || PHI1B_BOT || PHI2 || PHI3,
         "mode change during a conversion");
  end

endmodule
