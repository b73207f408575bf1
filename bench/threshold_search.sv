module threshold_search #(
  parameter int WARMUP_CONVERSIONS = 3,
  parameter int STROBE_SLOTS = 3,
  parameter int BITS = 9
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       valid,
  input  logic       strobe,
  input  logic       dout,
  output logic [BITS-1:0] code,
  output logic       done
);

  localparam int STROBE_WIDTH = $clog2(STROBE_SLOTS + 1);
  localparam int WARMUP_WIDTH = $clog2(WARMUP_CONVERSIONS + 1);

  logic [STROBE_WIDTH-1:0] strobe_count;
  logic [WARMUP_WIDTH-1:0] warmup_count;
  logic [BITS-1:0] trial_bit;
  logic conversion_end;

  // Strobe reaches this module through the bridges after the clock edge, so
  // the edge that ends slot 19 is the last of STROBE_SLOTS edges that still
  // see strobe high. dout is taken on that edge.
  assign conversion_end = valid && strobe && strobe_count == STROBE_WIDTH'(STROBE_SLOTS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_count <= '0;
      warmup_count <= '0;
      trial_bit <= 1'b1 << (BITS - 1);
      code <= 1'b1 << (BITS - 1);
      done <= 1'b0;
    end else begin
      if (!strobe) strobe_count <= '0;
      else if (strobe_count < STROBE_WIDTH'(STROBE_SLOTS)) strobe_count <= strobe_count + 1'b1;

      if (conversion_end && !done) begin
        if (warmup_count < WARMUP_WIDTH'(WARMUP_CONVERSIONS)) begin
          warmup_count <= warmup_count + 1'b1;
        end else begin
          // dout high means the trial step was above the threshold
          code <= (dout ? code & ~trial_bit : code) | (trial_bit >> 1);
          trial_bit <= trial_bit >> 1;
          done <= trial_bit[0];
        end
      end
    end
  end

endmodule
