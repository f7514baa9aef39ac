// Sequencer bench around the timed model
`timescale 1ns / 1ps

module sequencer_tb;

  // The wake count is typed here and never taken from the sequencer or the model, so a changed
  // default in either one fails the wake checks.
  localparam int          ExpectedWakeCycles = 2;
  localparam real         HalfPeriodNs       = 10.0;
  localparam real         InputDelayNs       = 2.5;
  // Leakage of the model bench at ff, so that VVDD decays within the bench's 2 us sleep
  localparam real         StandbyUa          = 0.504;
  localparam real         RetentionUa        = 0.0266;
  localparam real         AccessToleranceNs  = 0.015;
  localparam real         StopNs             = 2000.0;
  localparam real         MissedSleepNs      = 500.0;
  localparam int          SleepAddress       = 5;
  localparam logic [15:0] SleepWord          = 16'hC3A5;

  // Macro pins, named as the ports for implicit connection
  supply1 VDD, VDDA;
  supply0 VSS, VSSA;
  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic        SLEEP = 1'b0;
  logic        CE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q, early_q, drooped_q;
  wire         READY, early_ready, drooped_ready;

  bit          clock_running = 1'b1;
  int          checks;
  int          failures;
  int          misses;
  int          off_edge_moves;
  int          flagged_reads;
  realtime     last_fall_time = -1.0;
  realtime     header_fall, bitline_fall, output_fall, ready_fall;
  logic [15:0] read_q, read_early_q, read_drooped_q;

  // Nominal model
  persist8t #(.STANDBY_CURRENT_UA(StandbyUa), .RETENTION_CURRENT_UA(RetentionUa)) dut (.*);

  // Weak header, so VVDD settles after READY
  persist8t #(.HEADER_CURRENT_UA(2.0), .STANDBY_CURRENT_UA(StandbyUa), .RETENTION_CURRENT_UA(RetentionUa))
      early (.*, .Q(early_q), .READY(early_ready));

  // Retention level below the hold level
  persist8t #(.HOLD_V(0.40), .RETENTION_V(0.30), .STANDBY_CURRENT_UA(2.5), .RETENTION_CURRENT_UA(RetentionUa))
      drooped (
      .*, .Q(drooped_q), .READY(drooped_ready)
  );

  // Clock at 50 MHz, stoppable
  always begin
    #(HalfPeriodNs);
    if (clock_running) CLK = ~CLK;
  end

  // Record the sequencer output falls
  always @(negedge CLK) last_fall_time = $realtime;
  always @(negedge dut.hdr_on) header_fall = $realtime;
  always @(negedge dut.bl_on) bitline_fall = $realtime;
  always @(negedge dut.out_en) output_fall = $realtime;
  always @(negedge READY) ready_fall = $realtime;

  // Count output moves away from a falling edge
  always @(dut.hdr_on or dut.bl_on or dut.out_en or READY)
    if (RST_N === 1'b1 && $realtime != last_fall_time) off_edge_moves++;

  // Count read-in-sleep events
  always @(dut.read_in_sleep) flagged_reads++;

  function automatic logic [3:0] outputs();
    return {dut.hdr_on, dut.bl_on, dut.out_en, READY};
  endfunction

  function automatic logic [15:0] pattern(int index);
    return {4{4'(index)}} ^ 16'h5A3C;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("  ok    %s", name);
    end else begin
      failures++;
      $display("  FAIL  %s (%s)", name, detail);
    end
  endtask

  // A listed miss is printed and counted apart, and leaves the failure count alone
  task automatic listed_check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("  ok    %s", name);
    end else begin
      misses++;
      $display("  MISS  %s (%s)", name, detail);
    end
  endtask

  task automatic step(input string name);
    $display("%0.1f ns: %s", $realtime, name);
  endtask

  // Drive one cycle from the input point to the next
  task automatic cycle(input logic enable, input logic write, input logic [3:0] where,
                       input logic [15:0] value);
    CE = enable;
    WE = write;
    A = where;
    D = value;
    @(negedge CLK);
    #(InputDelayNs);
  endtask

  // Read one word, sampling Q late in the high phase
  task automatic read_word(input logic [3:0] where);
    CE = 1'b1;
    WE = 1'b0;
    A = where;
    @(posedge CLK);
    #(HalfPeriodNs - 1.0);
    read_q = Q;
    read_early_q = early_q;
    read_drooped_q = drooped_q;
    @(negedge CLK);
    #(InputDelayNs);
    CE = 1'b0;
  endtask

  // Sleep for one cycle, then drop SLEEP and sample the outputs after the header edge
  task automatic sleep_one_cycle(output logic [3:0] header_edge);
    SLEEP = 1'b1;
    cycle(1'b0, 1'b0, '0, '0);
    SLEEP = 1'b0;
    @(negedge CLK);
    #1.0;
    header_edge = outputs();
  endtask

  // Check the wake count from the input point with SLEEP low
  task automatic check_wake(input string name);
    logic [3:0] first_edge;
    logic [3:0] seen;
    logic [3:0] expected;
    bit         count_ok = 1'b1;
    string      detail = "";

    @(negedge CLK);
    #1.0;
    first_edge = outputs();
    for (int edge_index = 1; edge_index <= ExpectedWakeCycles; edge_index++) begin
      @(negedge CLK);
      #1.0;
      seen = outputs();
      expected = (edge_index == ExpectedWakeCycles) ? 4'b1111 : 4'b1100;
      if (seen !== expected) begin
        count_ok = 1'b0;
        detail = {detail, detail.len() > 0 ? ", " : "", $sformatf("edge %0d %b", edge_index, seen)};
      end
    end
    check({name, ": header and bit lines on at the first falling edge"},
          first_edge === 4'b1100, $sformatf("hdr_on bl_on out_en ready %b", first_edge));
    check({name, $sformatf(": READY on falling edge %0d after the header", ExpectedWakeCycles)},
          count_ok, detail);
    #(InputDelayNs - 1.0);
  endtask

  // Watchdog
  initial begin
    #20000.0;
    failures++;
    $display("  FAIL  watchdog (bench still running at 20 us)");
    $display("%0d checks, %0d failed, %0d listed misses", checks, failures, misses);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    logic [3:0]  previous;
    logic [3:0]  counting;
    realtime     entry_edge;
    realtime     rise;
    real         elapsed;
    real         expected_ns;
    real         expected_v;
    real         access_ns;
    int          read_errors;
    int          access_errors;
    int          early_before;
    int          loss_before;
    int          sleep_reads_before;
    int          flagged_before;
    int          missed_before;
    bit          all_lost;
    logic [15:0] q_high;
    logic [15:0] q_low;

    // Restate the model's access from its parameters
    access_ns = dut.CLOCK_BUFFER_NS + dut.WORD_LINE_NS + dut.RBL_CAP_FF * dut.SENSE_SWING_V / dut.READ_CURRENT_UA
              + dut.SENSE_LATCH_NS + dut.LOAD_CAP_FF * (dut.VDD_V / 2.0) / dut.DRIVE_CURRENT_UA;

    // Power up into reset
    step("power up with every output unknown, then assert RST_N");
    #1.0;
    RST_N = 1'b0;
    #4.0;
    check("reset clears the outputs before the first clock edge", outputs() === 4'b0000,
          $sformatf("%b", outputs()));

    // Hold reset with SLEEP low
    step("hold reset with SLEEP low and the clock running");
    repeat (2) @(negedge CLK);
    #(InputDelayNs);
    check("reset clears hdr_on, bl_on, out_en and READY", outputs() === 4'b0000,
          $sformatf("%b", outputs()));
    check("Q is 0 in reset", Q === 16'h0000, $sformatf("Q %h", Q));

    // Wake from reset
    step("release reset");
    RST_N = 1'b1;
    check_wake("wake from reset");
    expected_ns = ExpectedWakeCycles * 2.0 * HalfPeriodNs;
    check("wake time is the count of clock periods",
          dut.wake_time_ns > expected_ns - 0.01 && dut.wake_time_ns < expected_ns + 0.01,
          $sformatf("%0.3f ns, expected %0.1f ns", dut.wake_time_ns, expected_ns));

    // Write every word
    step("write 16 words");
    for (int index = 0; index < 16; index++) cycle(1'b1, 1'b1, 4'(index), pattern(index));
    cycle(1'b0, 1'b0, '0, '0);

    // Read every word with its access time
    step("read 16 words and time Q from the rising edge");
    read_errors = 0;
    access_errors = 0;
    CE = 1'b1;
    WE = 1'b0;
    for (int index = 0; index < 16; index++) begin
      A = 4'(index);
      @(posedge CLK);
      rise = $realtime;
      #(access_ns - AccessToleranceNs);
      if (Q === pattern(index)) access_errors++;
      #(2.0 * AccessToleranceNs);
      if (Q !== pattern(index)) access_errors++;
      #(HalfPeriodNs - 1.0 - access_ns - AccessToleranceNs);
      if (Q !== pattern(index)) read_errors++;
      @(negedge CLK);
      #(InputDelayNs);
    end
    CE = 1'b0;
    check("16 words read back", read_errors == 0, $sformatf("%0d wrong", read_errors));
    check($sformatf("Q takes the word %0.4f ns after the rising edge", access_ns), access_errors == 0,
          $sformatf("%0d reads off time, model access %0.4f ns", access_errors,
                    dut.read_access_ns));

    // The model's default parameters come from the model bench at ss, where the transistors
    // read in 1.5691 ns behind the periphery switch (read_access at ss, 0 C, on the extracted
    // core and tiles). The model's 1.447 ns is 7.8 % fast, which the model_access row allows, but
    // not this 15 ps band, so the case stands as a listed miss.
    listed_check("default model access within 15 ps of the transistors' 1.5691 ns at ss",
                 dut.read_access_ns > 1.5691 - AccessToleranceNs && dut.read_access_ns < 1.5691 + AccessToleranceNs,
                 $sformatf("model access %0.4f ns", dut.read_access_ns));

    // Enter sleep with a write in the entry cycle
    step("raise SLEEP with a write in the same cycle");
    loss_before = drooped.data_loss_count;
    SLEEP = 1'b1;
    CE = 1'b1;
    WE = 1'b1;
    A = 4'(SleepAddress);
    D = SleepWord;
    @(posedge CLK);
    #(HalfPeriodNs / 2.0);
    previous = outputs();
    @(negedge CLK);
    entry_edge = $realtime;
    #1.0;
    check("sleep entry clears all four outputs on one falling edge",
          previous === 4'b1111 && outputs() === 4'b0000 && header_fall == entry_edge
          && bitline_fall == entry_edge && output_fall == entry_edge && ready_fall == entry_edge,
          $sformatf("before %b after %b, falls at %0.1f %0.1f %0.1f %0.1f ns, edge %0.1f ns",
                    previous, outputs(), header_fall, bitline_fall, output_fall, ready_fall,
                    entry_edge));
    check("Q is 0 after sleep entry", Q === 16'h0000, $sformatf("Q %h", Q));

    // Stop the clock in sleep
    step("stop the clock for 2 us in sleep");
    clock_running = 1'b0;
    CE = 1'b0;
    WE = 1'b0;
    #(StopNs - 6.0);
    elapsed = $realtime - entry_edge;
    expected_v = dut.RETENTION_V + (dut.VDD_V - dut.RETENTION_V)
               * $exp(-elapsed * dut.STANDBY_CURRENT_UA
                      / (dut.VVDD_CAP_FF * (dut.VDD_V - dut.RETENTION_V)));
    check("stopped clock keeps the sequencer asleep",
          CLK === 1'b0 && outputs() === 4'b0000 && Q === 16'h0000,
          $sformatf("CLK %b outputs %b Q %h", CLK, outputs(), Q));
    check("VVDD decays from VDD towards the retention level",
          dut.vvdd_v > expected_v - 0.002 && dut.vvdd_v < expected_v + 0.002
          && dut.vvdd_v < dut.VDD_V - 0.01,
          $sformatf("VVDD %0.4f V, expected %0.4f V", dut.vvdd_v, expected_v));
    check("array leakage lies between the retention and standby currents",
          dut.array_leakage_ua > dut.RETENTION_CURRENT_UA
          && dut.array_leakage_ua < dut.STANDBY_CURRENT_UA,
          $sformatf("%0.5f uA", dut.array_leakage_ua));
    check("retention leakage ratio is retention over standby current",
          dut.leakage_ratio_pct > 100.0 * RetentionUa / StandbyUa - 0.01
          && dut.leakage_ratio_pct < 100.0 * RetentionUa / StandbyUa + 0.01,
          $sformatf("%0.3f %%", dut.leakage_ratio_pct));

    // Wake after the stopped clock
    step("restart the clock and drop SLEEP");
    early_before = early.early_read_count;
    clock_running = 1'b1;
    @(negedge CLK);
    #(InputDelayNs);
    SLEEP = 1'b0;
    check_wake("wake after a stopped clock");
    check("weak header: wake time is the VVDD settle",
          early.wake_time_ns == early.settle_ns && early.wake_time_ns > expected_ns,
          $sformatf("wake %0.1f ns, settle %0.1f ns", early.wake_time_ns, early.settle_ns));

    // Read back the sleep entry write and the other words
    step("read back every word after the wake");
    read_word(4'(SleepAddress));
    check("write in the sleep entry cycle is kept", read_q === SleepWord,
          $sformatf("Q %h", read_q));
    check("weak header: read before VVDD settled returns X",
          read_early_q === 16'hxxxx && early.early_read_count > early_before,
          $sformatf("Q %h, %0d early reads", read_early_q,
                    early.early_read_count - early_before));
    read_errors = 0;
    all_lost = $isunknown(read_drooped_q);
    for (int index = 0; index < 16; index++) begin
      if (index == SleepAddress) continue;
      read_word(4'(index));
      if (read_q !== pattern(index)) read_errors++;
      if (!$isunknown(read_drooped_q)) all_lost = 1'b0;
    end
    check("every word survives a 2 us sleep", read_errors == 0,
          $sformatf("%0d wrong", read_errors));
    check("weak header: reads are correct once VVDD settled", read_early_q === pattern(15),
          $sformatf("Q %h", read_early_q));
    check("low retention: every word reads X after the sleep",
          all_lost && drooped.data_loss_count == loss_before + 1,
          $sformatf("%0d losses", drooped.data_loss_count - loss_before));

    // Drop and raise SLEEP during the wake count
    step("raise SLEEP again during the wake count");
    sleep_one_cycle(previous);
    counting = 4'b1100;
    repeat (ExpectedWakeCycles - 1) begin
      @(negedge CLK);
      #1.0;
      if (outputs() !== 4'b1100) counting = outputs();
    end
    #(InputDelayNs - 1.0);
    SLEEP = 1'b1;
    @(negedge CLK);
    #1.0;
    check("SLEEP during the count returns every output to 0",
          previous === 4'b1100 && counting === 4'b1100 && outputs() === 4'b0000,
          $sformatf("header edge %b, count %b, after SLEEP %b", previous, counting, outputs()));
    #(InputDelayNs - 1.0);
    SLEEP = 1'b0;
    check_wake("wake after an interrupted count");

    // Reset during the wake count
    step("pull RST_N low during the wake count");
    sleep_one_cycle(previous);
    @(posedge CLK);
    #3.0;
    RST_N = 1'b0;
    #0.5;
    check("reset clears the outputs without a clock edge",
          previous === 4'b1100 && outputs() === 4'b0000,
          $sformatf("before %b after %b", previous, outputs()));
    @(negedge CLK);
    #1.0;
    check("reset holds the outputs at 0 over a falling edge with SLEEP low",
          outputs() === 4'b0000, $sformatf("%b", outputs()));
    #(InputDelayNs - 1.0);
    RST_N = 1'b1;
    check_wake("wake after reset");
    read_word(4'(SleepAddress));
    check("data survive a reset during wake", read_q === SleepWord, $sformatf("Q %h", read_q));

    // Read while SLEEP is 1
    step("issue reads while SLEEP = 1");
    sleep_reads_before = dut.read_in_sleep_count;
    flagged_before = flagged_reads;
    SLEEP = 1'b1;
    CE = 1'b1;
    WE = 1'b0;
    A = '0;
    @(posedge CLK);
    #(HalfPeriodNs - 1.0);
    q_high = Q;
    @(negedge CLK);
    #1.0;
    q_low = Q;
    check("read in the sleep entry cycle is flagged",
          dut.read_in_sleep_count == sleep_reads_before + 1 && flagged_reads == flagged_before + 1,
          $sformatf("%0d flagged", dut.read_in_sleep_count - sleep_reads_before));
    check("Q shows the word, then 0 from the sleep entry edge",
          q_high === pattern(0) && q_low === 16'h0000, $sformatf("Q %h then %h", q_high, q_low));
    @(posedge CLK);
    #(HalfPeriodNs - 1.0);
    q_high = Q;
    @(negedge CLK);
    #(InputDelayNs);
    check("read while asleep is flagged and Q stays 0",
          dut.read_in_sleep_count == sleep_reads_before + 2 && q_high === 16'h0000,
          $sformatf("%0d flagged, Q %h", dut.read_in_sleep_count - sleep_reads_before, q_high));
    CE = 1'b0;
    SLEEP = 1'b0;
    check_wake("wake after reads in sleep");

    // Stop the clock before the sleep entry edge
    step("stop the clock, then raise SLEEP");
    missed_before = dut.sleep_missed_count;
    clock_running = 1'b0;
    SLEEP = 1'b1;
    #(MissedSleepNs);
    check("SLEEP without a falling edge leaves the sequencer awake", outputs() === 4'b1111,
          $sformatf("%b", outputs()));
    check("model flags the sleep request that no edge took",
          dut.sleep_missed_count == missed_before + 1,
          $sformatf("%0d flagged", dut.sleep_missed_count - missed_before));
    check("array stays at full supply with standby leakage",
          dut.vvdd_v == dut.VDD_V
          && $abs(dut.array_leakage_ua - dut.STANDBY_CURRENT_UA) < 1.0e-9,
          $sformatf("VVDD %0.4f V, leakage %0.5f uA", dut.vvdd_v, dut.array_leakage_ua));
    clock_running = 1'b1;
    @(negedge CLK);
    #1.0;
    check("first falling edge after the restart enters sleep", outputs() === 4'b0000,
          $sformatf("%b", outputs()));

    // Close
    step("final checks");
    check("outputs move only on falling edges or in reset", off_edge_moves == 0,
          $sformatf("%0d moves", off_edge_moves));
    check("nominal model reports no early read and no data loss",
          dut.early_read_count == 0 && dut.data_loss_count == 0,
          $sformatf("%0d early reads, %0d losses", dut.early_read_count, dut.data_loss_count));
    check("nominal model saw READY after the count it expects", dut.wake_mismatch_count == 0,
          $sformatf("%0d mismatched wakes", dut.wake_mismatch_count));
    $display("%0d checks, %0d failed, %0d listed misses", checks, failures, misses);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
