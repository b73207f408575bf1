`timescale 1ns / 1ps

module sequencer_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic power_down, reset, clamp, precharge, track, init, transfer, strobe, valid;

  sequencer dut (.*);

  always #12.5 clk = ~clk;

  int failures = 0;
  int checks = 0;
  int valid_seen = 0;
  bit checking = 1'b0;

  // every output known at every edge once the first edge has passed
  task automatic check(string where);
    logic [8:0] outputs;
    outputs = {power_down, reset, clamp, precharge, track, init, transfer, strobe, valid};
    checks++;
    if ($isunknown(outputs)) begin
      if (failures < 10)
        $display("unknown output at %0t (%s): power_down reset clamp precharge track init transfer strobe valid %b",
                 $realtime, where, outputs);
      failures++;
    end
    if (valid === 1'b1) valid_seen++;
  endtask

  always @(posedge clk) if (checking) #1 check("after rising edge");
  always @(negedge clk) if (checking) #1 check("after falling edge");

  initial begin
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    pd = 1'bx;

    // held in reset with pd unknown
    @(posedge clk);
    checking = 1'b1;
    repeat (20) @(posedge clk);

    // held in reset with pd defined
    @(negedge clk) pd = 1'b0;
    repeat (10) @(posedge clk);

    // release into power-down
    @(negedge clk) begin
      pd = 1'b1;
      rst_n = 1'b1;
    end
    repeat (20) @(posedge clk);

    // wake-up and conversions
    @(negedge clk) pd = 1'b0;
    repeat (200) @(posedge clk);

    // reset in a conversion, held, then released awake
    @(negedge clk) rst_n = 1'b0;
    repeat (15) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (120) @(posedge clk);

    // power-down in a conversion, then reset within it
    repeat (7) @(posedge clk);
    @(negedge clk) pd = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) pd = 1'b0;
    repeat (100) @(posedge clk);

    #2;
    if (valid_seen == 0) begin
      $display("valid never rose, so the sequence did not run");
      failures++;
    end
    $display("reset test: %0d checks, valid high at %0d of them", checks, valid_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
