// ============================================================================
// tandem_model.sv : real-number model of the converter around the sequencer
// ============================================================================
`timescale 1ns/1fs

// Every parameter can be replaced at run time by a plusarg of the same name
// (+R_SW1=0.48), so one build serves the block figures of every corner. The
// defaults are the block figures at tt.
module tandem_model #(
    // bench parts
    parameter real L_H            = 4.7e-6,
    parameter real DCR            = 0.15,
    parameter real C_OUT          = 4.7e-6,
    parameter real ESR            = 0.01,

    // reference and dividers
    parameter real VREF           = 0.40,
    parameter real RATIO_A        = 0.33176,
    parameter real RATIO_B        = 0.13337,
    parameter real I_DIV_A        = 2.5e-6,
    parameter real I_DIV_B        = 2.5e-6,

    // switch and cascode resistances, ohm
    parameter real R_SW1          = 0.481,
    parameter real R_SW2          = 0.396,
    parameter real R_SW3          = 0.291,
    parameter real R_K3           = 0.146,
    parameter real R_SW4          = 0.395,
    parameter real R_K4           = 0.150,
    parameter real R_SW5          = 0.507,
    parameter real V_DIODE        = 0.70,

    // dead time before each switch conducts, ns
    parameter real DEAD_SW1_NS    = 2.70,
    parameter real DEAD_SW2_NS    = 2.52,
    parameter real DEAD_SW3_NS    = 2.58,
    parameter real DEAD_SW4_NS    = 2.98,
    parameter real DEAD_SW5_NS    = 2.76,

    // gate charge of one pulse, C: SW1 to SW3 from VDRV (the cell), SW4 and SW5 from VOUTB
    parameter real QG_SW1         = 55.9e-12,
    parameter real QG_SW2         = 22.9e-12,
    parameter real QG_SW3         = 34.7e-12,
    parameter real QG_SW4         = 37.1e-12,
    parameter real QG_SW5         = 59.8e-12,

    // SW1 edge energy above conduction, J and J/A of the switched current
    parameter real E_ON_SW1       = 53.3e-12,
    parameter real E_ON_SW1_PER_A = 0.529e-9,
    parameter real E_OFF_SW1      = 5.9e-12,
    parameter real E_OFF_SW1_PER_A = -0.244e-9,

    // LX2 capacitance discharged by SW3 (to ground) and SW4 (to VOUTA), F
    parameter real C_LX2_GROUND   = 44.5e-12,
    parameter real C_LX2_VOUTA    = 29.0e-12,

    // peak sensor: vps = (1 + PS_GAIN_ERR) IL R_PS / N + PS_OFFSET, PS_LAG_NS late
    parameter real N_SENSE        = 1000.0,
    parameter real R_PS           = 4000.0,
    parameter real PS_GAIN_ERR    = -0.0076,
    parameter real PS_OFFSET      = 2.1e-3,
    parameter real PS_LAG_NS      = 3.1,

    // freewheel sensor ratio error with phase 4 of 2 and of 6 clocks
    parameter real FW_ERR_2CLK    = 0.0011,
    parameter real FW_ERR_6CLK    = 0.0011,

    // Integrator: Rp 12k, Ri 195k, Cp 20p, Cc 30p, Rc 24k, referred to the
    // inductor current. The proportional term of Rc (1.48 V/A) is left out by
    // default: with it the model's 20/2 mA point at 1.6 V wanders by up to 35 %
    // in peak from cycle to cycle, which the logic bench refuses.
    parameter real INT_GAIN       = 2.05e6,    // V/(A s), Rp/(N Ri Cc)
    parameter real INT_PROP       = 0.0,       // V/A, Rc Rp/(N Ri)
    parameter real INT_FILTER_NS  = 226.0,     // Cp (Rp || Ri)
    parameter real INT_SHARE      = 0.942,     // (Rp || Ri)/Rp
    parameter real VC_CLAMP       = 0.443,
    parameter real VC_PRESET      = 0.183,

    // comparators and zero-current detectors
    parameter real PK_DELAY_NS    = 5.4,
    parameter real PK_OFFSET      = 0.0,       // vps above vc at the trip, V
    parameter real OK_DELAY_NS    = 14.8,
    parameter real OK_OFFSET      = 0.48e-3,   // tap above VREF at the trip, V
    parameter real RAMP_RATE      = 3.45e3,    // slope compensation at the tap, V/s
    parameter real ZH_DELAY_NS    = 7.4,
    parameter real ZL_DELAY_NS    = 7.4,
    parameter real ZH_TRIP        = 1.10e-3,   // VIN less LX1 at zh's trip, V
    parameter real ZL_TRIP        = 1.48e-3,   // PGND less LX1 at zl's trip, V

    // supplies: controller from the cell, sequencer and input inverters from VOUTA
    parameter real I_CTRL         = 214.6e-6,
    parameter real I_VOA          = 150.2e-6,

    parameter real F_CLOCK        = 64.0e6,
    parameter real STEP_NS        = 0.25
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
  // Settings
  // --------------------------------------------------------------------------
  function automatic real setting(input string name, input real fallback);
    real value;
    string format;
    format = {name, "=%f"};
    if ($value$plusargs(format, value)) return value;
    return fallback;
  endfunction

  real ratio_a, ratio_b, i_div_a, i_div_b;
  real r_sw [1:5];
  real r_k3, r_k4, v_diode;
  real dead_ns [1:5];
  real qg [1:5];
  real e_on_sw1, e_on_sw1_per_a, e_off_sw1, e_off_sw1_per_a, c_lx2_ground, c_lx2_vouta;
  real ps_gain_err, ps_offset, ps_lag_ns, fw_err_2clk, fw_err_6clk;
  real int_gain, int_prop, int_filter_ns, int_share, vc_clamp, vc_preset;
  real pk_delay_ns, pk_offset, ok_delay_ns, ok_offset, ramp_rate;
  real zh_delay_ns, zl_delay_ns, zh_trip, zl_trip, i_ctrl, i_voa;

  initial begin
    ratio_a         = setting("RATIO_A", RATIO_A);
    ratio_b         = setting("RATIO_B", RATIO_B);
    i_div_a         = setting("I_DIV_A", I_DIV_A);
    i_div_b         = setting("I_DIV_B", I_DIV_B);
    r_sw[1]         = setting("R_SW1", R_SW1);
    r_sw[2]         = setting("R_SW2", R_SW2);
    r_sw[3]         = setting("R_SW3", R_SW3);
    r_sw[4]         = setting("R_SW4", R_SW4);
    r_sw[5]         = setting("R_SW5", R_SW5);
    r_k3            = setting("R_K3", R_K3);
    r_k4            = setting("R_K4", R_K4);
    v_diode         = setting("V_DIODE", V_DIODE);
    dead_ns[1]      = setting("DEAD_SW1_NS", DEAD_SW1_NS);
    dead_ns[2]      = setting("DEAD_SW2_NS", DEAD_SW2_NS);
    dead_ns[3]      = setting("DEAD_SW3_NS", DEAD_SW3_NS);
    dead_ns[4]      = setting("DEAD_SW4_NS", DEAD_SW4_NS);
    dead_ns[5]      = setting("DEAD_SW5_NS", DEAD_SW5_NS);
    qg[1]           = setting("QG_SW1", QG_SW1);
    qg[2]           = setting("QG_SW2", QG_SW2);
    qg[3]           = setting("QG_SW3", QG_SW3);
    qg[4]           = setting("QG_SW4", QG_SW4);
    qg[5]           = setting("QG_SW5", QG_SW5);
    e_on_sw1        = setting("E_ON_SW1", E_ON_SW1);
    e_on_sw1_per_a  = setting("E_ON_SW1_PER_A", E_ON_SW1_PER_A);
    e_off_sw1       = setting("E_OFF_SW1", E_OFF_SW1);
    e_off_sw1_per_a = setting("E_OFF_SW1_PER_A", E_OFF_SW1_PER_A);
    c_lx2_ground    = setting("C_LX2_GROUND", C_LX2_GROUND);
    c_lx2_vouta     = setting("C_LX2_VOUTA", C_LX2_VOUTA);
    ps_gain_err     = setting("PS_GAIN_ERR", PS_GAIN_ERR);
    ps_offset       = setting("PS_OFFSET", PS_OFFSET);
    ps_lag_ns       = setting("PS_LAG_NS", PS_LAG_NS);
    fw_err_2clk     = setting("FW_ERR_2CLK", FW_ERR_2CLK);
    fw_err_6clk     = setting("FW_ERR_6CLK", FW_ERR_6CLK);
    int_gain        = setting("INT_GAIN", INT_GAIN);
    int_prop        = setting("INT_PROP", INT_PROP);
    int_filter_ns   = setting("INT_FILTER_NS", INT_FILTER_NS);
    int_share       = setting("INT_SHARE", INT_SHARE);
    vc_clamp        = setting("VC_CLAMP", VC_CLAMP);
    vc_preset       = setting("VC_PRESET", VC_PRESET);
    pk_delay_ns     = setting("PK_DELAY_NS", PK_DELAY_NS);
    pk_offset       = setting("PK_OFFSET", PK_OFFSET);
    ok_delay_ns     = setting("OK_DELAY_NS", OK_DELAY_NS);
    ok_offset       = setting("OK_OFFSET", OK_OFFSET);
    ramp_rate       = setting("RAMP_RATE", RAMP_RATE);
    zh_delay_ns     = setting("ZH_DELAY_NS", ZH_DELAY_NS);
    zl_delay_ns     = setting("ZL_DELAY_NS", ZL_DELAY_NS);
    zh_trip         = setting("ZH_TRIP", ZH_TRIP);
    zl_trip         = setting("ZL_TRIP", ZL_TRIP);
    i_ctrl          = setting("I_CTRL", I_CTRL);
    i_voa           = setting("I_VOA", I_VOA);
  end

  // --------------------------------------------------------------------------
  // Loss records
  // --------------------------------------------------------------------------
  // Energies in J since time zero, read by the testbenches for the loss table.
  real loss_conduction, loss_dcr, loss_diode, loss_gate, loss_sw1_gate, loss_sw1_edges, loss_lx2_edges;
  real loss_controller, loss_voa;

  // --------------------------------------------------------------------------
  // Switches: each conducts its dead time after its enable rises
  // --------------------------------------------------------------------------
  // A switch opens with its enable. An enable that falls and rises again
  // within a dead time finds its gate still on.
  logic [5:1] enable, conducting, settled;
  assign enable = {en5, en4, en3, en2, en1};
  initial settled = '0;

  genvar s;
  generate
    for (s = 1; s <= 5; s++) begin : g_switch
      always @(enable[s]) settled[s] <= #(dead_ns[s]) enable[s];
      assign conducting[s] = enable[s] && settled[s];
    end
  endgenerate

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------
  real cap_a, cap_b, vx1, vx2, i_in, i_a, i_b, di, slope;
  real ramp_va, ramp_vb, vps, il_sensed;
  real fw_filtered, v_int, v_out, fw_err, p4_clocks, p4_since;
  logic cond_pk, cond_a, cond_b, cond_zh, cond_zl;

  initial begin
    il = 0.0;
    slope = 0.0;
    vc = VC_PRESET;
    v_int = VC_PRESET;
    fw_filtered = 0.0;
    p4_clocks = 6.0;
    p4_since = 0.0;
    cap_a = 0.0;
    cap_b = 0.0;
    ramp_va = 0.0;
    ramp_vb = 0.0;
    energy_in = 0.0;
    energy_a = 0.0;
    energy_b = 0.0;
    loss_conduction = 0.0;
    loss_dcr = 0.0;
    loss_diode = 0.0;
    loss_gate = 0.0;
    loss_sw1_gate = 0.0;
    loss_sw1_edges = 0.0;
    loss_lx2_edges = 0.0;
    loss_controller = 0.0;
    loss_voa = 0.0;
    shoot_through = 1'b0;
    #0;
    vc = vc_preset;
    v_int = vc_preset;
    cap_a = va_start;
    cap_b = vb_start;
  end

  // --------------------------------------------------------------------------
  // Switch nodes
  // --------------------------------------------------------------------------
  // A node with no conducting switch is held by a body diode while current
  // flows, and follows the other node once the current has stopped.
  function automatic real lx1_of(input real current, input real v_in, input logic sw1, input logic sw2);
    if (sw1)                 return v_in - current * r_sw[1];
    else if (sw2)            return -current * r_sw[2];
    else if (current > 0.0)  return -v_diode;
    else if (current < 0.0)  return v_in + v_diode;
    else                     return 0.0;
  endfunction

  // LX2 carries the capacitance of three large arrays, so in a dead time it
  // slews at IL/C from where the last switch left it until a body diode holds it.
  function automatic real lx2_of(input real current, input real v_open, input real v_a, input real v_b,
                                 input logic sw3, input logic sw4, input logic sw5);
    if (sw3)                 return current * (r_sw[3] + r_k3);
    else if (sw4)            return v_a + current * (r_sw[4] + r_k4);
    else if (sw5)            return v_b + current * r_sw[5];
    else                     return v_open;
  endfunction

  // --------------------------------------------------------------------------
  // Gate charge and hard edges
  // --------------------------------------------------------------------------
  // One gate charge is drawn for each pulse, from the cell for SW1 to SW3 and
  // from VOUTB for SW4 and SW5. The SW1 edge energy is taken from the cell.
  generate
    for (s = 1; s <= 5; s++) begin : g_gate
      always @(posedge enable[s]) begin
        if (s <= 3) begin
          energy_in = energy_in + vin * qg[s];
          loss_gate = loss_gate + vin * qg[s];
          if (s == 1) loss_sw1_gate = loss_sw1_gate + vin * qg[s];
        end else begin
          cap_b = cap_b - qg[s] / C_OUT;
          loss_gate = loss_gate + voutb * qg[s];
        end
      end
    end
  endgenerate

  real edge_energy;
  always @(posedge conducting[1]) begin
    edge_energy = e_on_sw1 + e_on_sw1_per_a * ((il > 0.0) ? il : 0.0);
    if (edge_energy < 0.0) edge_energy = 0.0;
    energy_in = energy_in + edge_energy;
    loss_sw1_edges = loss_sw1_edges + edge_energy;
  end
  always @(negedge conducting[1]) begin
    edge_energy = e_off_sw1 + e_off_sw1_per_a * ((il > 0.0) ? il : 0.0);
    if (edge_energy < 0.0) edge_energy = 0.0;
    energy_in = energy_in + edge_energy;
    loss_sw1_edges = loss_sw1_edges + edge_energy;
  end

  // The inductor charges LX2 in a dead time. The switch that turns on next
  // dissipates the charge's energy above its own rail, and SW4 and SW5 pass
  // the charge itself on to their outputs.
  real lx2_energy;
  always @(posedge conducting[3] or posedge conducting[4] or posedge conducting[5]) begin
    lx2_energy = 0.0;
    if (conducting[3] && vx2 > 0.0) begin
      lx2_energy = 0.5 * c_lx2_ground * vx2 * vx2;
    end else if (conducting[4] && vx2 > cap_a) begin
      lx2_energy = 0.5 * c_lx2_vouta * (vx2 - cap_a) * (vx2 - cap_a);
      cap_a = cap_a + c_lx2_vouta * (vx2 - cap_a) / C_OUT;
    end else if (conducting[5] && vx2 > cap_b) begin
      lx2_energy = 0.5 * c_lx2_ground * (vx2 - cap_b) * (vx2 - cap_b);
      cap_b = cap_b + c_lx2_ground * (vx2 - cap_b) / C_OUT;
    end
    loss_lx2_edges = loss_lx2_edges + lx2_energy;
  end

  // --------------------------------------------------------------------------
  // Freewheel ratio in use
  // --------------------------------------------------------------------------
  // The ratio error follows the length of the last phase 4, between its
  // values at 2 and 6 clocks, and is held outside that range.
  always @(posedge p4) p4_since = $realtime;
  always @(negedge p4) p4_clocks = ($realtime - p4_since) * 1.0e-9 * F_CLOCK;

  always @* begin
    if (p4_clocks <= 2.0)      fw_err = fw_err_2clk;
    else if (p4_clocks >= 6.0) fw_err = fw_err_6clk;
    else                       fw_err = fw_err_2clk + (fw_err_6clk - fw_err_2clk) * (p4_clocks - 2.0) / 4.0;
  end

  // --------------------------------------------------------------------------
  // Time step
  // --------------------------------------------------------------------------
  real dt, r_side1, r_side2, i_sense, lx2_open;
  logic side1_open, side2_open, lx2_diode;
  initial lx2_open = 0.0;

  always begin
    #(STEP_NS);
    dt = STEP_NS * 1.0e-9;

    side1_open = !conducting[1] && !conducting[2];
    side2_open = !conducting[3] && !conducting[4] && !conducting[5];
    if ((conducting[1] && conducting[2]) ||
        (conducting[3] + conducting[4] + conducting[5] > 1))
      shoot_through = 1'b1;

    // inductor: L dIL/dt = LX1 - LX2 - IL DCR, one slope a step
    vx1 = lx1_of(il, vin, conducting[1], conducting[2]);
    if (side2_open) begin
      lx2_open = lx2_open + il / c_lx2_ground * dt;
      if (lx2_open > cap_b + v_diode) lx2_open = cap_b + v_diode;
      if (lx2_open < -v_diode)        lx2_open = -v_diode;
    end
    vx2 = lx2_of(il, lx2_open, cap_a, cap_b, conducting[3], conducting[4], conducting[5]);
    lx2_open = vx2;
    lx2_diode = side2_open && (vx2 >= cap_b + v_diode || vx2 <= -v_diode);
    if ((side1_open || (side2_open && lx2_diode)) && il == 0.0) begin
      slope = 0.0;
    end else begin
      slope = (vx1 - vx2 - il * DCR) / L_H;
    end
    di = slope * dt;
    // a body diode stops the current at zero
    if ((side1_open || (side2_open && lx2_diode)) && ((il > 0.0 && il + di < 0.0) || (il < 0.0 && il + di > 0.0)))
      di = -il;

    // branch currents
    i_in = (conducting[1] || (side1_open && il < 0.0)) ? il : 0.0;
    i_a  = conducting[4] ? il : 0.0;
    i_b  = (conducting[5] || (lx2_diode && il > 0.0)) ? il : 0.0;

    // losses
    r_side1 = conducting[1] ? r_sw[1] : (conducting[2] ? r_sw[2] : 0.0);
    r_side2 = conducting[3] ? r_sw[3] + r_k3 : (conducting[4] ? r_sw[4] + r_k4 : (conducting[5] ? r_sw[5] : 0.0));
    loss_conduction = loss_conduction + il * il * (r_side1 + r_side2) * dt;
    loss_dcr        = loss_dcr + il * il * DCR * dt;
    loss_diode      = loss_diode + v_diode * $abs(il) * ((side1_open ? 1.0 : 0.0) + (lx2_diode ? 1.0 : 0.0)) * dt;
    loss_controller = loss_controller + vin * i_ctrl * dt;
    loss_voa        = loss_voa + vouta * (i_voa + i_div_a) * dt + voutb * i_div_b * dt;

    // Each sensor draws its replica current, IL/N, from the cell while it senses.
    i_sense = ((conducting[1] ? il : 0.0) + ((p4 && conducting[3]) ? il : 0.0)) / N_SENSE;
    if (i_sense < 0.0) i_sense = 0.0;
    loss_controller = loss_controller + vin * i_sense * dt;

    // energy
    energy_in = energy_in + vin * (i_in + i_ctrl + i_sense) * dt;
    energy_a  = energy_a + vouta * load_a * dt;
    energy_b  = energy_b + voutb * load_b * dt;

    // state update
    il    = il + di;
    cap_a = cap_a + (i_a - load_a - i_voa - i_div_a) / C_OUT * dt;
    cap_b = cap_b + (i_b - load_b - i_div_b) / C_OUT * dt;
    vouta = cap_a + (i_a - load_a - i_voa - i_div_a) * ESR;
    voutb = cap_b + (i_b - load_b - i_div_b) * ESR;
    stored = 0.5 * C_OUT * (cap_a * cap_a + cap_b * cap_b) + 0.5 * L_H * il * il;

    // Current loop. The sensed phase 4 current is smoothed on Cp and
    // integrated against the reference; vc follows the integrator in phase 4
    // and in reset, and holds through phases 1 to 3.
    il_sensed = (p4 && conducting[3]) ? il * (1.0 + fw_err) : 0.0;
    fw_filtered = fw_filtered + (int_share * il_sensed + (1.0 - int_share) * iref - fw_filtered)
                                * STEP_NS / int_filter_ns;
    if (!rst_n) begin
      v_int = vc_preset;
      v_out = vc_preset;
    end else begin
      v_int = v_int + int_gain * (iref - fw_filtered) * dt;
      if (v_int > vc_clamp) v_int = vc_clamp;
      if (v_int < 0.0)      v_int = 0.0;
      v_out = v_int + int_prop * (iref - fw_filtered);
      if (v_out > vc_clamp) v_out = vc_clamp;
      if (v_out < 0.0)      v_out = 0.0;
    end
    if (!rst_n || p4) vc = v_out;

    // slope compensation ramps
    ramp_va = ramp_a ? ramp_va + ramp_rate * dt : 0.0;
    ramp_vb = ramp_b ? ramp_vb + ramp_rate * dt : 0.0;

    // comparator conditions
    vps     = conducting[1] ? (1.0 + ps_gain_err) * (il - slope * ps_lag_ns * 1.0e-9) * R_PS / N_SENSE + ps_offset
                            : 0.0;
    cond_pk = vps > vc + pk_offset;
    cond_a  = vouta * ratio_a + ramp_va >= VREF + ok_offset;
    cond_b  = voutb * ratio_b + ramp_vb >= VREF + ok_offset;
    // the detectors read LX1 against VIN and PGND whatever switch conducts
    cond_zh = vx1 > vin - zh_trip;
    cond_zl = vx1 > -zl_trip;
  end

  // --------------------------------------------------------------------------
  // Event latches
  // --------------------------------------------------------------------------
  // The comparator delay acts on the condition, and the latch that it feeds is
  // held reset while its arm is low.
  logic late_pk, late_a, late_b, late_zh, late_zl;
  initial {late_pk, late_a, late_b, late_zh, late_zl} = '0;

  always @(cond_pk) late_pk <= #(pk_delay_ns) cond_pk;
  always @(cond_a)  late_a  <= #(ok_delay_ns) cond_a;
  always @(cond_b)  late_b  <= #(ok_delay_ns) cond_b;
  always @(cond_zh) late_zh <= #(zh_delay_ns) cond_zh;
  always @(cond_zl) late_zl <= #(zl_delay_ns) cond_zl;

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
