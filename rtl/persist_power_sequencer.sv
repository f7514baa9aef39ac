// Power-mode sequencer
`timescale 1ns / 1ps

module persist_power_sequencer #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic hdr_on,
    output logic bl_on,
    output logic out_en,
    output logic ready
);

  localparam int CountBits = $clog2(WAKE_CYCLES + 2);

  logic [CountBits-1:0] count;

  // Falling-edge clocked, so READY never moves inside an access phase
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hdr_on <= 1'b0;
      bl_on  <= 1'b0;
      out_en <= 1'b0;
      ready  <= 1'b0;
      count  <= '0;
    end else if (sleep) begin
      // enter retention in one edge, so a clock stopped right after still leaves the array parked
      hdr_on <= 1'b0;
      bl_on  <= 1'b0;
      out_en <= 1'b0;
      ready  <= 1'b0;
      count  <= '0;
    end else if (!hdr_on) begin
      hdr_on <= 1'b1;
      bl_on  <= 1'b1;
      count  <= '0;
      if (WAKE_CYCLES == 0) begin
        out_en <= 1'b1;
        ready  <= 1'b1;
      end
    end else if (!ready) begin
      count <= count + 1'b1;
      if (32'(count) + 1 >= WAKE_CYCLES) begin
        out_en <= 1'b1;
        ready  <= 1'b1;
      end
    end
  end

endmodule
