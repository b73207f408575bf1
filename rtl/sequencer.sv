module sequencer #(
  parameter int SLOTS = 20,
  parameter int SETTLE_SLOTS = 28
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic power_down,
  output logic reset,
  output logic clamp,
  output logic precharge,
  output logic track,
  output logic init,
  output logic transfer,
  output logic strobe,
  output logic valid
);

  // slot table edges
  localparam int RESET_END = 4;
  localparam int CLAMP_END = 6;
  localparam int PRECHARGE_END = 8;
  localparam int TRANSFER_START = 9;
  localparam int STROBE_START = SLOTS - 3;
  localparam int TRANSFER_END = SLOTS - 2;

  localparam int COUNT_MAX = (SLOTS > SETTLE_SLOTS) ? SLOTS : SETTLE_SLOTS;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX);

  typedef enum logic [1:0] {
    POWERED_DOWN,
    SETTLING,
    FIRST_CONVERSION,
    CONVERTING
  } mode_t;

  logic reset_meta, reset_sync_n;
  logic pd_meta, pd_sync;
  mode_t mode, mode_next;
  logic [COUNT_WIDTH-1:0] count, count_next;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // The pd synchroniser resets to asserted, so leaving reset stays in
  // power-down until pd itself has been sampled twice.
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= pd;
      pd_sync <= pd_meta;
    end
  end

  // next mode and slot
  always_comb begin
    mode_next = mode;
    count_next = count + 1'b1;
    if (pd_sync) begin
      mode_next = POWERED_DOWN;
      count_next = '0;
    end else begin
      case (mode)
        POWERED_DOWN: begin
          mode_next = SETTLING;
          count_next = '0;
        end
        SETTLING: begin
          if (count == COUNT_WIDTH'(SETTLE_SLOTS - 1)) begin
            mode_next = FIRST_CONVERSION;
            count_next = '0;
          end
        end
        FIRST_CONVERSION: begin
          if (count == COUNT_WIDTH'(SLOTS - 1)) begin
            mode_next = CONVERTING;
            count_next = '0;
          end
        end
        default: begin
          if (count == COUNT_WIDTH'(SLOTS - 1)) count_next = '0;
        end
      endcase
    end
  end

  // registered phases, decoded from the next slot
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      mode <= POWERED_DOWN;
      count <= '0;
      power_down <= 1'b1;
      reset <= 1'b0;
      clamp <= 1'b1;
      precharge <= 1'b1;
      track <= 1'b0;
      init <= 1'b0;
      transfer <= 1'b0;
      strobe <= 1'b0;
      valid <= 1'b0;
    end else begin
      mode <= mode_next;
      count <= count_next;
      case (mode_next)
        POWERED_DOWN: begin
          power_down <= 1'b1;
          reset <= 1'b0;
          clamp <= 1'b1;
          precharge <= 1'b1;
          track <= 1'b0;
          transfer <= 1'b0;
          strobe <= 1'b0;
        end
        SETTLING: begin
          power_down <= 1'b0;
          reset <= 1'b1;
          clamp <= 1'b1;
          precharge <= 1'b1;
          track <= 1'b1;
          transfer <= 1'b0;
          strobe <= 1'b0;
        end
        default: begin
          power_down <= 1'b0;
          reset <= count_next < COUNT_WIDTH'(RESET_END);
          clamp <= count_next < COUNT_WIDTH'(CLAMP_END) || count_next >= COUNT_WIDTH'(TRANSFER_END);
          precharge <= count_next < COUNT_WIDTH'(PRECHARGE_END);
          // The track gate stays on and the clamp closes again at slot 18, so CS follows the
          // next jot's selection with its far plates held; released at slot 0, CS would draw its
          // change of charge from the column then.
          track <= 1'b1;
          transfer <= count_next >= COUNT_WIDTH'(TRANSFER_START)
                      && count_next < COUNT_WIDTH'(TRANSFER_END);
          strobe <= count_next >= COUNT_WIDTH'(STROBE_START);
        end
      endcase
      init <= mode_next == FIRST_CONVERSION;
      valid <= mode_next == CONVERTING;
    end
  end

endmodule
