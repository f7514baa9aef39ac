// Timed model of persist8t
`timescale 1ns / 1ps

module persist8t #(
    parameter int  WAKE_CYCLES          = 2,

    // Defaults: the model bench at ss, 1.62 V, 0 C, on the extracted core and tiles (the CI run
    // of the commit "Share the plot layer set-up and the column tile's via stack with their
    // first copies"). The model bench sets every one of them at its own corner.

    // Read path
    parameter real CLOCK_BUFFER_NS      = 0.3930,
    parameter real WORD_LINE_NS         = 0.2256,
    parameter real RBL_CAP_FF           = 32.26,
    parameter real SENSE_SWING_V        = 0.7780,
    parameter real READ_CURRENT_UA      = 83.20,
    parameter real SENSE_LATCH_NS       = 0.4028,
    parameter real LOAD_CAP_FF          = 13.83,
    parameter real DRIVE_CURRENT_UA     = 90.21,

    // Array supply
    parameter real VDD_V                = 1.62,
    parameter real RETENTION_V          = 1.2204,
    parameter real HOLD_V               = 0.17,
    parameter real VVDD_CAP_FF          = 1395.6,
    parameter real HEADER_CURRENT_UA    = 193.7,

    // Array leakage
    parameter real STANDBY_CURRENT_UA   = 1.732e-4,
    parameter real RETENTION_CURRENT_UA = 6.900e-6,

    // VVDD sample step
    parameter real SUPPLY_STEP_NS       = 1.0
) (
    inout  wire         VDD,
    inout  wire         VSS,
    inout  wire         VDDA,
    inout  wire         VSSA,
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SLEEP,
    input  logic        RST_N,
    output logic        READY
);

  // Units are chosen so that fF x V / uA gives ns and uA / fF gives V/ns.
  localparam real RblDischargeNs  = RBL_CAP_FF * SENSE_SWING_V / READ_CURRENT_UA;
  localparam real OutputDriveNs   = LOAD_CAP_FF * (VDD_V / 2.0) / DRIVE_CURRENT_UA;
  localparam real ReadAccessNs    = CLOCK_BUFFER_NS + WORD_LINE_NS + RblDischargeNs
                                  + SENSE_LATCH_NS + OutputDriveNs;
  localparam real SettleRateVPerNs = HEADER_CURRENT_UA / VVDD_CAP_FF;
  localparam real LeakageRatioPct = 100.0 * RETENTION_CURRENT_UA / STANDBY_CURRENT_UA;

  // The net discharge of VVDD is taken as falling linearly to zero at the retention level, where
  // the clamp balances the array, so VVDD decays exponentially with this time constant.
  localparam real DecayTauNs      = VVDD_CAP_FF * (VDD_V - RETENTION_V) / STANDBY_CURRENT_UA;

  logic hdr_on, bl_on, out_en;

  logic [15:0] memory[16];
  logic [15:0] read_data = 'x;
  logic [15:0] word;

  bit      header_state;
  bit      data_lost;
  realtime segment_start;
  real     segment_v = RETENTION_V;
  realtime settled_at;
  realtime header_on_at;
  realtime last_fall;
  bit      clock_seen;
  int      wake_edges;

  real vvdd_v = RETENTION_V;
  real array_leakage_ua = RETENTION_CURRENT_UA;
  real leakage_ratio_pct = LeakageRatioPct;
  real read_access_ns = ReadAccessNs;
  real settle_ns;
  real wake_time_ns;
  real clock_period_ns;

  string instance_path;

  int   read_in_sleep_count;
  int   early_read_count;
  int   data_loss_count;
  int   wake_mismatch_count;
  int   sleep_missed_count;
  event read_in_sleep;
  event early_read;
  event data_loss;
  event wake_mismatch;
  event sleep_missed;

  // Keep the sequencer's own WAKE_CYCLES
  // The model's WAKE_CYCLES is the count it expects and is never passed down, so a sequencer
  // whose own default changed shows up here as a mismatch.
  persist_power_sequencer sequencer (
      .clk   (CLK),
      .rst_n (RST_N),
      .sleep (SLEEP),
      .hdr_on(hdr_on),
      .bl_on (bl_on),
      .out_en(out_en),
      .ready (READY)
  );

  initial instance_path = $sformatf("%m");

  // Isolate the outputs
  assign Q = out_en ? read_data : '0;

  function automatic real vvdd_at(realtime now);
    real elapsed = now - segment_start;
    if (!header_state) return RETENTION_V + (segment_v - RETENTION_V) * $exp(-elapsed / DecayTauNs);
    if (now >= settled_at) return VDD_V;
    return segment_v + elapsed * SettleRateVPerNs;
  endfunction

  function automatic real leakage_at(real level);
    return RETENTION_CURRENT_UA + (STANDBY_CURRENT_UA - RETENTION_CURRENT_UA)
         * (level - RETENTION_V) / (VDD_V - RETENTION_V);
  endfunction

  task automatic check_hold(real level);
    if (level < HOLD_V && !data_lost) begin
      data_lost = 1'b1;
      data_loss_count++;
      foreach (memory[i]) memory[i] = 'x;
      ->data_loss;
      $display("%s: data lost at %0.1f ns, VVDD fell to %0.4f V, below the hold level of %0.4f V",
               instance_path, $realtime, level, HOLD_V);
    end
  endtask

  // Follow VVDD and the array leakage
  always #(SUPPLY_STEP_NS) begin
    vvdd_v = vvdd_at($realtime);
    array_leakage_ua = leakage_at(vvdd_v);
    if (!header_state) check_hold(vvdd_v);
  end

  // Start a supply segment on each header move
  always @(hdr_on) begin
    real level;
    level = vvdd_at($realtime);
    if (hdr_on === 1'b1 && !header_state) begin
      check_hold(level);
      data_lost = 1'b0;
      settle_ns = VVDD_CAP_FF * (VDD_V - level) / HEADER_CURRENT_UA;
      settled_at = $realtime + settle_ns;
      header_on_at = $realtime;
      wake_edges = 0;
      header_state = 1'b1;
    end else if (hdr_on !== 1'b1 && header_state) begin
      header_state = 1'b0;
    end
    segment_start = $realtime;
    segment_v = level;
    vvdd_v = level;
    array_leakage_ua = leakage_at(level);
  end

  // Measure the clock period and count the wake edges
  always @(negedge CLK) begin
    if (clock_seen) clock_period_ns = $realtime - last_fall;
    clock_seen = 1'b1;
    last_fall = $realtime;
    if (header_state && $realtime > header_on_at && READY !== 1'b1) wake_edges++;
  end

  // Take the wake time when READY rises
  // With a count of 0 the header and READY rise in the same step, so this waits one delta for
  // the header process to start the segment.
  always @(posedge READY) begin
    #0;
    wake_time_ns = $realtime - header_on_at;
    if (settle_ns > wake_time_ns) wake_time_ns = settle_ns;
    if ($realtime < settled_at)
      $display("%s: READY rose at %0.1f ns, %0.1f ns before VVDD settled", instance_path,
               $realtime, settled_at - $realtime);
    if (wake_edges != WAKE_CYCLES) begin
      wake_mismatch_count++;
      ->wake_mismatch;
      $display("%s: READY rose %0d falling edges after the header, the model expects %0d",
               instance_path, wake_edges, WAKE_CYCLES);
    end
  end

  // Flag a sleep request that no falling edge takes
  // With the clock stopped before the entry edge the header stays on, so the array keeps full
  // supply and standby leakage until the clock returns.
  always @(posedge SLEEP) begin
    if (hdr_on === 1'b1 && clock_period_ns > 0.0) begin
      #(2.0 * clock_period_ns);
      if (SLEEP === 1'b1 && hdr_on === 1'b1) begin
        sleep_missed_count++;
        ->sleep_missed;
        $display("%s: SLEEP = 1 since %0.1f ns without a falling edge, array held at full supply",
                 instance_path, $realtime - 2.0 * clock_period_ns);
      end
    end
  end

  // Flag reads issued in sleep
  always @(posedge CLK) begin
    if (SLEEP === 1'b1 && CE === 1'b1 && WE === 1'b0) begin
      read_in_sleep_count++;
      ->read_in_sleep;
      $display("%s: read issued while SLEEP = 1 at %0.1f ns, address %0d", instance_path,
               $realtime, A);
    end
  end

  // Access on the rising edge
  always @(posedge CLK) begin
    if (READY === 1'b1 && CE !== 1'b0) begin
      if (CE !== 1'b1 || $isunknown(WE) || $isunknown(A)) begin
        $display("%s: unknown CE, WE or A at %0.1f ns, every word and Q set to X",
                 instance_path, $realtime);
        foreach (memory[i]) memory[i] = 'x;
        read_data <= #(ReadAccessNs) 'x;
      end else if (WE) begin
        memory[A] = D;
      end else begin
        word = memory[A];
        if ($realtime < settled_at) begin
          word = 'x;
          early_read_count++;
          ->early_read;
          $display("%s: read at %0.1f ns, %0.1f ns before VVDD settled, Q is X", instance_path,
                   $realtime, settled_at - $realtime);
        end
        read_data <= #(ReadAccessNs) word;
      end
    end
  end

endmodule
