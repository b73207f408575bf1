module sequencer_cosim (
  input  logic [2:0] digital_in,
  output logic [8:0] digital_out
);

  // d_cosim takes the first node of each list as the vector's top bit
  sequencer phases (
    .clk(digital_in[2]),
    .rst_n(digital_in[1]),
    .pd(digital_in[0]),
    .power_down(digital_out[8]),
    .reset(digital_out[7]),
    .clamp(digital_out[6]),
    .precharge(digital_out[5]),
    .track(digital_out[4]),
    .init(digital_out[3]),
    .transfer(digital_out[2]),
    .strobe(digital_out[1]),
    .valid(digital_out[0])
  );

endmodule
