// Read access of the timed model
`timescale 1ns / 1ps

module model_access_tb #(
    // Every measured parameter must be set from the command line; a negative value fails the run.
    parameter real CLOCK_BUFFER_NS      = -1.0,
    parameter real WORD_LINE_NS         = -1.0,
    parameter real RBL_CAP_FF           = -1.0,
    parameter real SENSE_SWING_V        = -1.0,
    parameter real READ_CURRENT_UA      = -1.0,
    parameter real SENSE_LATCH_NS       = -1.0,
    parameter real LOAD_CAP_FF          = -1.0,
    parameter real DRIVE_CURRENT_UA     = -1.0,
    parameter real VDD_V                = -1.0,
    parameter real RETENTION_V          = -1.0,
    parameter real HOLD_V               = -1.0,
    parameter real VVDD_CAP_FF          = -1.0,
    parameter real HEADER_CURRENT_UA    = -1.0,
    parameter real STANDBY_CURRENT_UA   = -1.0,
    parameter real RETENTION_CURRENT_UA = -1.0
);

  localparam real PeriodNs = 20.0;
  localparam real SetupNs = 2.5;

  // A read that has not moved Q a whole period after its edge has failed
  localparam int WakeLimitCycles = 1000;

  wire        vdd, vss, vdda, vssa;
  logic       clk = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [3:0] address = '0;
  logic [15:0] data = '0;
  logic [15:0] q;
  logic       sleep = 1'b0;
  logic       rst_n = 1'b0;
  logic       ready;

  real slowest_ns = 0.0;
  int  failures = 0;

  persist8t #(
      .CLOCK_BUFFER_NS     (CLOCK_BUFFER_NS),
      .WORD_LINE_NS        (WORD_LINE_NS),
      .RBL_CAP_FF          (RBL_CAP_FF),
      .SENSE_SWING_V       (SENSE_SWING_V),
      .READ_CURRENT_UA     (READ_CURRENT_UA),
      .SENSE_LATCH_NS      (SENSE_LATCH_NS),
      .LOAD_CAP_FF         (LOAD_CAP_FF),
      .DRIVE_CURRENT_UA    (DRIVE_CURRENT_UA),
      .VDD_V               (VDD_V),
      .RETENTION_V         (RETENTION_V),
      .HOLD_V              (HOLD_V),
      .VVDD_CAP_FF         (VVDD_CAP_FF),
      .HEADER_CURRENT_UA   (HEADER_CURRENT_UA),
      .STANDBY_CURRENT_UA  (STANDBY_CURRENT_UA),
      .RETENTION_CURRENT_UA(RETENTION_CURRENT_UA)
  ) dut (
      .VDD  (vdd),
      .VSS  (vss),
      .VDDA (vdda),
      .VSSA (vssa),
      .CLK  (clk),
      .CE   (ce),
      .WE   (we),
      .A    (address),
      .D    (data),
      .Q    (q),
      .SLEEP(sleep),
      .RST_N(rst_n),
      .READY(ready)
  );

  // Clock, low half first
  always #(PeriodNs / 2.0) clk = ~clk;

  // Set the inputs of the next cycle after a falling edge
  task automatic next_cycle(logic enable, logic write, logic [3:0] word, logic [15:0] value);
    @(negedge clk);
    #(SetupNs);
    ce = enable;
    we = write;
    address = word;
    data = value;
  endtask

  // Time a read from its rising edge to Q taking the expected word
  task automatic timed_read(logic [3:0] word, logic [15:0] expected);
    realtime edge_time;
    next_cycle(1'b1, 1'b0, word, '0);
    @(posedge clk);
    edge_time = $realtime;
    fork
      wait (q === expected);
      #(PeriodNs);
    join_any
    disable fork;
    if (q !== expected) begin
      failures++;
      $display("model_access_tb: read of word %0d gives %h, not %h", word, q, expected);
    end else begin
      $display("model_access_tb: word %0d read as %h after %0.4f ns", word, q, $realtime - edge_time);
      if ($realtime - edge_time > slowest_ns) slowest_ns = $realtime - edge_time;
    end
  endtask

  initial begin
    real values[15];
    string names[15];
    values = '{CLOCK_BUFFER_NS, WORD_LINE_NS, RBL_CAP_FF, SENSE_SWING_V, READ_CURRENT_UA, SENSE_LATCH_NS,
               LOAD_CAP_FF, DRIVE_CURRENT_UA, VDD_V, RETENTION_V, HOLD_V, VVDD_CAP_FF, HEADER_CURRENT_UA,
               STANDBY_CURRENT_UA, RETENTION_CURRENT_UA};
    names = '{"CLOCK_BUFFER_NS", "WORD_LINE_NS", "RBL_CAP_FF", "SENSE_SWING_V", "READ_CURRENT_UA",
              "SENSE_LATCH_NS", "LOAD_CAP_FF", "DRIVE_CURRENT_UA", "VDD_V", "RETENTION_V", "HOLD_V",
              "VVDD_CAP_FF", "HEADER_CURRENT_UA", "STANDBY_CURRENT_UA", "RETENTION_CURRENT_UA"};

    // check that every parameter was set
    foreach (values[i]) begin
      if (!(values[i] >= 0.0)) begin
        $display("model_access_tb: %s is %g, not set", names[i], values[i]);
        $fatal(1);
      end
    end

    // reset over the first falling edge, then wait for READY and a settled VVDD
    @(negedge clk);
    #(SetupNs);
    rst_n = 1'b1;
    for (int cycle = 0; !(ready === 1'b1 && $realtime >= dut.settled_at); cycle++) begin
      if (cycle == WakeLimitCycles) begin
        $display("model_access_tb: no ready and settled model after %0d cycles", WakeLimitCycles);
        $fatal(1);
      end
      @(negedge clk);
    end

    // write both polarities, then read 0, 1 after 0 and 0 after 1
    next_cycle(1'b1, 1'b1, 4'd1, 16'h0000);
    next_cycle(1'b1, 1'b1, 4'd0, 16'hFFFF);
    timed_read(4'd1, 16'h0000);
    slowest_ns = 0.0;
    timed_read(4'd0, 16'hFFFF);
    timed_read(4'd1, 16'h0000);

    if (failures != 0) $fatal(1);
    $display("model_access_ns = %0.6f", slowest_ns);
    $display("leakage_ratio_pct = %0.6g", dut.leakage_ratio_pct);
    $finish;
  end

endmodule
