// ============================================================================
// tandem_model.sv : real-number model of the converter around the sequencer
// ============================================================================
`timescale 1ns/1fs

module tandem_model #(
    // bench parts
    parameter real L_H       = 4.7e-6,
    parameter real DCR       = 0.15,
    parameter real C_OUT     = 4.7e-6,
    parameter real ESR       = 0.01,

    // targets and dividers
    parameter real VREF      = 0.40,
    parameter real RATIO_A   = 1.0 / 3.0,
    parameter real RATIO_B   = 2.0 / 15.0,

    // power stage
    parameter real R_SW1     = 0.50,
    parameter real R_SW2     = 0.40,
    parameter real R_SW3     = 0.40,
    parameter real R_SW4     = 0.40,
    parameter real R_SW5     = 0.50,
    parameter real V_DIODE   = 0.70,
    parameter real DEAD_NS   = 0.0,
    parameter real Q_GATE    = 0.0,     // gate charge of all switches in one cycle, C
    parameter real F_SW      = 2.0e6,

    // sensing and current loop
    parameter real N_SENSE   = 1000.0,
    parameter real R_PS      = 4000.0,
    parameter real VC_CLAMP  = 0.44,
    parameter real VC_PRESET = 0.18,
    parameter real K_INT     = 1.0e6,   // vc slope per ampere of freewheel error, V/(A s)
    parameter real RAMP_RATE = 5.0e3,   // slope compensation at the divider tap, V/s

    // comparators
    parameter real DELAY_PK  = 0.0,
    parameter real DELAY_OK  = 0.0,
    parameter real DELAY_Z   = 0.0,
    parameter real OFFSET_A  = 0.0,     // at the divider tap, V
    parameter real OFFSET_B  = 0.0,
    parameter real I_TRIP    = 3.0e-3,
    parameter real I_CTRL    = 0.0,     // controller current from the cell, A

    parameter real STEP_NS   = 0.25
) (
    input  logic rst_n,
    input  logic en1, en2, en3, en4, en5, p4,
    input  logic arm_pk, arm_a, arm_b, arm_zh, arm_zl,
    input  logic ramp_a, ramp_b,
    input  real  vin,
    input  real  load_a,
    input  real  load_b,
    input  real  iref,
    input  real  va_start,
    input  real  vb_start,
    output logic pk, a_ok, b_ok, zh, zl,
    output real  il, vouta, voutb, vc,
    output real  energy_in, energy_a, energy_b, stored,
    output logic shoot_through
);

  // --------------------------------------------------------------------------
  // Switch states with turn-on delay
  // --------------------------------------------------------------------------
  logic [5:1] enable, conducting;
  real        rise_time [5:1];
  assign enable = {en5, en4, en3, en2, en1};

  genvar s;
  generate
    for (s = 1; s <= 5; s++) begin : g_switch
      initial rise_time[s] = 0.0;
      always @(posedge enable[s]) rise_time[s] = $realtime;
      assign conducting[s] = enable[s] && ($realtime - rise_time[s] >= DEAD_NS);
    end
  endgenerate

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  real cap_a, cap_b, vx1, vx2, i_in, i_a, i_b, di;
  real ramp_va, ramp_vb, vps;
  logic cond_pk, cond_a, cond_b, cond_zh, cond_zl;

  initial begin
    il = 0.0;
    vc = VC_PRESET;
    cap_a = 0.0;
    cap_b = 0.0;
    ramp_va = 0.0;
    ramp_vb = 0.0;
    energy_in = 0.0;
    energy_a = 0.0;
    energy_b = 0.0;
    shoot_through = 1'b0;
    #0;
    cap_a = va_start;
    cap_b = vb_start;
  end

  // --------------------------------------------------------------------------
  // Switch nodes
  // --------------------------------------------------------------------------
  // A node with no conducting switch is held by a body diode while current
  // flows, and follows the other node once the current has stopped.
  function automatic real lx1_of(input real current, input real v_in, input logic sw1, input logic sw2);
    if (sw1)                 return v_in - current * R_SW1;
    else if (sw2)            return -current * R_SW2;
    else if (current > 0.0)  return -V_DIODE;
    else if (current < 0.0)  return v_in + V_DIODE;
    else                     return 0.0;
  endfunction

  function automatic real lx2_of(input real current, input real v_a, input real v_b,
                                 input logic sw3, input logic sw4, input logic sw5);
    if (sw3)                 return current * R_SW3;
    else if (sw4)            return v_a + current * R_SW4;
    else if (sw5)            return v_b + current * R_SW5;
    else if (current > 0.0)  return v_b + V_DIODE;
    else if (current < 0.0)  return -V_DIODE;
    else                     return 0.0;
  endfunction

  // --------------------------------------------------------------------------
  // Time step
  // --------------------------------------------------------------------------
  real dt;
  logic side1_open, side2_open;

  always begin
    #(STEP_NS);
    dt = STEP_NS * 1.0e-9;

    side1_open = !conducting[1] && !conducting[2];
    side2_open = !conducting[3] && !conducting[4] && !conducting[5];
    if ((conducting[1] && conducting[2]) ||
        (conducting[3] + conducting[4] + conducting[5] > 1))
      shoot_through = 1'b1;

    // inductor
    vx1 = lx1_of(il, vin, conducting[1], conducting[2]);
    vx2 = lx2_of(il, cap_a, cap_b, conducting[3], conducting[4], conducting[5]);
    if ((side1_open || side2_open) && il == 0.0) begin
      di = 0.0;
    end else begin
      di = (vx1 - vx2 - il * DCR) / L_H * dt;
      // a body diode stops the current at zero
      if ((side1_open || side2_open) && ((il > 0.0 && il + di < 0.0) || (il < 0.0 && il + di > 0.0)))
        di = -il;
    end

    // branch currents
    i_in = (conducting[1] || (side1_open && il < 0.0)) ? il : 0.0;
    i_a  = conducting[4] ? il : 0.0;
    i_b  = (conducting[5] || (side2_open && il > 0.0)) ? il : 0.0;

    // energy
    energy_in = energy_in + vin * (i_in + I_CTRL + Q_GATE * F_SW) * dt;
    energy_a  = energy_a + vouta * load_a * dt;
    energy_b  = energy_b + voutb * load_b * dt;

    // state update
    il    = il + di;
    cap_a = cap_a + (i_a - load_a) / C_OUT * dt;
    cap_b = cap_b + (i_b - load_b) / C_OUT * dt;
    vouta = cap_a + (i_a - load_a) * ESR;
    voutb = cap_b + (i_b - load_b) * ESR;
    stored = 0.5 * C_OUT * (cap_a * cap_a + cap_b * cap_b) + 0.5 * L_H * il * il;

    // current loop: the sensed freewheel current against its reference
    if (!rst_n)
      vc = VC_PRESET;
    else begin
      vc = vc + K_INT * (iref - ((p4 && conducting[3]) ? il : 0.0)) * dt;
      if (vc > VC_CLAMP) vc = VC_CLAMP;
      if (vc < 0.0)      vc = 0.0;
    end

    // slope compensation ramps
    ramp_va = ramp_a ? ramp_va + RAMP_RATE * dt : 0.0;
    ramp_vb = ramp_b ? ramp_vb + RAMP_RATE * dt : 0.0;

    // comparator conditions
    vps     = conducting[1] ? il * R_PS / N_SENSE : 0.0;
    cond_pk = vps > vc;
    cond_a  = vouta * RATIO_A + ramp_va + OFFSET_A >= VREF;
    cond_b  = voutb * RATIO_B + ramp_vb + OFFSET_B >= VREF;
    // the detectors read LX1 against VIN and PGND whatever switch conducts
    cond_zh = vx1 > vin - I_TRIP * R_SW1;
    cond_zl = vx1 > -I_TRIP * R_SW2;
  end

  // --------------------------------------------------------------------------
  // Event latches
  // --------------------------------------------------------------------------
  // The comparator delay acts on the condition, and the latch that it feeds is
  // held reset while its arm is low.
  logic late_pk, late_a, late_b, late_zh, late_zl;
  initial {late_pk, late_a, late_b, late_zh, late_zl} = '0;

  always @(cond_pk) late_pk <= #(DELAY_PK) cond_pk;
  always @(cond_a)  late_a  <= #(DELAY_OK) cond_a;
  always @(cond_b)  late_b  <= #(DELAY_OK) cond_b;
  always @(cond_zh) late_zh <= #(DELAY_Z) cond_zh;
  always @(cond_zl) late_zl <= #(DELAY_Z) cond_zl;

  always @* begin
    if (!arm_pk)      pk = 1'b0;
    else if (late_pk) pk = 1'b1;
  end
  always @* begin
    if (!arm_a)       a_ok = 1'b0;
    else if (late_a)  a_ok = 1'b1;
  end
  always @* begin
    if (!arm_b)       b_ok = 1'b0;
    else if (late_b)  b_ok = 1'b1;
  end
  always @* begin
    if (!arm_zh)      zh = 1'b0;
    else if (late_zh) zh = 1'b1;
  end
  always @* begin
    if (!arm_zl)      zl = 1'b0;
    else if (late_zl) zl = 1'b1;
  end

endmodule
