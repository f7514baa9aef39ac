// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real HalfPeriodNs = 10.0;

  // Power-up: every pair of CLK and SLEEP modes (X, 0, 1, toggling)
  localparam int PowerCases = 16;
  localparam int Steps      = 8;
  localparam logic [0:Steps-1] ClockSteps = 8'b1x010x10;
  localparam logic [0:Steps-1] SleepSteps = 8'b01x10x11;

  // Operation: every state (asleep, counting, ready) with the clock running, stopped low or
  // stopped high while RST_N is low
  localparam int RunCases = 9;
  localparam int Cases    = PowerCases + RunCases;

  logic [Cases-1:0] clk;
  logic [Cases-1:0] sleep;
  logic [Cases-1:0] rst_n;
  wire  [Cases-1:0] hdr_on, bl_on, out_en, ready;

  logic [Cases-1:0] clock_held;
  int               outputs_checked;
  int               reset_unknowns;

  // One sequencer a case
  for (genvar index = 0; index < Cases; index++) begin : cases
    persist_power_sequencer sequencer (
        .clk   (clk[index]),
        .rst_n (rst_n[index]),
        .sleep (sleep[index]),
        .hdr_on(hdr_on[index]),
        .bl_on (bl_on[index]),
        .out_en(out_en[index]),
        .ready (ready[index])
    );
  end

  function automatic string mode_name(int mode);
    case (mode)
      0: return "X";
      1: return "0";
      2: return "1";
      default: return "toggling";
    endcase
  endfunction

  typedef enum int {Asleep, Counting, Ready} state_type;
  typedef enum int {Running, StoppedLow, StoppedHigh} clock_mode_type;

  function automatic int state_of(int index);
    return (index - PowerCases) / 3;
  endfunction

  function automatic int clock_mode_of(int index);
    return (index - PowerCases) % 3;
  endfunction

  function automatic string case_name(int index);
    string states[3] = '{"asleep", "counting", "ready"};
    string clocks[3] = '{"running", "stopped low", "stopped high"};
    if (index < PowerCases)
      return $sformatf("CLK %s, SLEEP %s", mode_name(index / 4), mode_name(index % 4));
    return $sformatf("%s, clock %s", states[state_of(index)], clocks[clock_mode_of(index)]);
  endfunction

  function automatic logic level(int mode, logic toggled);
    case (mode)
      0: return 1'bx;
      1: return 1'b0;
      2: return 1'b1;
      default: return toggled;
    endcase
  endfunction

  function automatic logic [3:0] outputs(int index);
    return {hdr_on[index], bl_on[index], out_en[index], ready[index]};
  endfunction

  // Apply one step of the power-up modes
  task automatic apply(logic clock_level, logic sleep_level);
    for (int index = 0; index < PowerCases; index++) begin
      clk[index] = level(index / 4, clock_level);
      sleep[index] = level(index % 4, sleep_level);
    end
  endtask

  // Toggle the operation clocks that are not held
  task automatic half_period();
    #(HalfPeriodNs);
    for (int index = PowerCases; index < Cases; index++)
      if (!clock_held[index]) clk[index] = ~clk[index];
  endtask

  task automatic run_clocks(int periods);
    repeat (2 * periods) half_period();
  endtask

  // Hold the clocks of one mode at their level
  task automatic hold_clocks(int clock_mode);
    for (int index = PowerCases; index < Cases; index++)
      if (clock_mode_of(index) == clock_mode) clock_held[index] = 1'b1;
  endtask

  // Count unknown outputs over a range of cases
  task automatic count_unknowns(input string label, input int first, input int last);
    int         count = 0;
    logic [3:0] seen;
    for (int index = first; index <= last; index++) begin
      seen = outputs(index);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(seen[bit_index])) count++;
      if ($isunknown(seen))
        $display("  unknown: %s, %s, hdr_on bl_on out_en ready %b", label, case_name(index),
                 seen);
    end
    outputs_checked += 4 * (last - first + 1);
    reset_unknowns += count;
    $display("%0.1f ns: %s, %0d of %0d outputs unknown", $realtime, label, count,
             4 * (last - first + 1));
  endtask

  // Show the state of each operation case before reset
  task automatic show_states();
    for (int index = PowerCases; index < Cases; index++)
      $display("  %s: hdr_on bl_on out_en ready %b", case_name(index), outputs(index));
  endtask

  // Power-up cases
  initial begin
    rst_n[PowerCases-1:0] = 'x;
    apply(1'bx, 1'bx);

    // Assert reset and move the toggling inputs through every level
    #5.0;
    $display("%0.1f ns: power-up, RST_N from X to 0 with CLK and SLEEP at X, 0, 1 and toggling",
             $realtime);
    rst_n[PowerCases-1:0] = '0;
    for (int step_index = 0; step_index < Steps; step_index++) begin
      #5.0;
      apply(ClockSteps[step_index], SleepSteps[step_index]);
    end
    #5.0;
    count_unknowns("power-up in reset", 0, PowerCases - 1);

    // Release with the inputs held
    rst_n[PowerCases-1:0] = '1;
    #5.0;
    count_unknowns("power-up after release", 0, PowerCases - 1);
  end

  // Operation cases
  initial begin
    // Power up and wake every case
    rst_n[Cases-1:PowerCases] = 'x;
    clk[Cases-1:PowerCases] = '0;
    sleep[Cases-1:PowerCases] = '0;
    clock_held = '0;
    #1.0;
    rst_n[Cases-1:PowerCases] = '0;
    run_clocks(2);
    #2.5;
    rst_n[Cases-1:PowerCases] = '1;
    run_clocks(4);

    // Put each case in its state
    for (int index = PowerCases; index < Cases; index++)
      sleep[index] = state_of(index) != Ready;
    run_clocks(1);
    for (int index = PowerCases; index < Cases; index++)
      if (state_of(index) == Counting) sleep[index] = 1'b0;
    run_clocks(2);
    $display("%0.1f ns: operation states before reset", $realtime);
    show_states();

    // Stop the clocks, low after a falling edge and high after a rising edge
    hold_clocks(StoppedLow);
    half_period();
    hold_clocks(StoppedHigh);

    // Assert reset part way through the high phase and hold it over two periods
    #(HalfPeriodNs / 2.0);
    $display("%0.1f ns: reset during operation", $realtime);
    rst_n[Cases-1:PowerCases] = '0;
    #(HalfPeriodNs / 2.0);
    run_clocks(2);
    $display("  clocks at reset release: %b", clk[Cases-1:PowerCases]);
    count_unknowns("operation in reset", PowerCases, Cases - 1);

    // Release with the clocks as they are
    rst_n[Cases-1:PowerCases] = '1;
    #5.0;
    count_unknowns("operation after release", PowerCases, Cases - 1);

    #10.0;
    $display("%0d outputs checked, %0d unknown", outputs_checked, reset_unknowns);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
