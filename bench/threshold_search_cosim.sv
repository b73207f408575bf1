module threshold_search_cosim (
  input  logic [4:0] digital_in,
  output logic [9:0] digital_out
);

  // d_cosim takes the first node of each list as the vector's top bit
  threshold_search search (
    .clk(digital_in[4]),
    .rst_n(digital_in[3]),
    .valid(digital_in[2]),
    .strobe(digital_in[1]),
    .dout(digital_in[0]),
    .code(digital_out[9:1]),
    .done(digital_out[0])
  );

endmodule
