// ============================================================================
// sequencer_cosim.sv : sequencer with one input and one output vector
// ============================================================================

// d_cosim with a Verilator library takes one input vector and one output
// vector, and its first node is the vector's most significant bit.
module sequencer_cosim (
    input  logic [6:0]  in,    // clk rst_n pk a_ok b_ok zh zl
    output logic [15:0] out    // en1..en5 p4 arm_pk arm_a arm_b arm_zh arm_zl ramp_a ramp_b phase[2:0]
);

  sequencer u_sequencer (
      .clk    (in[6]),
      .rst_n  (in[5]),
      .pk     (in[4]),
      .a_ok   (in[3]),
      .b_ok   (in[2]),
      .zh     (in[1]),
      .zl     (in[0]),
      .en1    (out[15]),
      .en2    (out[14]),
      .en3    (out[13]),
      .en4    (out[12]),
      .en5    (out[11]),
      .p4     (out[10]),
      .arm_pk (out[9]),
      .arm_a  (out[8]),
      .arm_b  (out[7]),
      .arm_zh (out[6]),
      .arm_zl (out[5]),
      .ramp_a (out[4]),
      .ramp_b (out[3]),
      .phase  (out[2:0])
  );

endmodule
