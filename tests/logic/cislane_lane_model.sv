// ============================================================================
// cislane_lane_model.sv      Lane and comparator for the controller testbench
// ============================================================================

`timescale 1ns / 1ps

// Offsets are in sixteenths of a trim step, and lane_offset is the held
// offset at the mid-scale code 32. The held offset is sampled on the falling
// clk edge and its decision reaches cmp 0.1 ns after the next rising edge, so
// the controller can read it one cycle after that edge at the earliest. A
// code read any earlier still sees the previous decision.
module cislane_lane_model #(
    parameter int Step = 16
) (
    input  logic       clk,
    input  logic       test,
    input  logic       swap,
    input  logic [5:0] trim,
    input  int         lane_offset,
    input  int         comp_offset,
    output logic       cmp
);

    integer held;
    logic   sampled_test;
    logic   sampled_swap;

    initial cmp = 1'b0;

    // Held sample
    always @(negedge clk) begin
        held         <= lane_offset - Step * ($signed({1'b0, trim}) - 32);
        sampled_test <= test;
        sampled_swap <= swap;
    end

    // The comparator is clocked in test mode only and holds its last
    // decision otherwise. Crossed inputs turn the held offset over while the
    // comparator's own offset keeps its sign.
    always @(posedge clk) begin
        if (sampled_test === 1'b1) begin
            if (sampled_swap === 1'b1) cmp <= #0.1 (comp_offset - held > 0);
            else                       cmp <= #0.1 (held + comp_offset > 0);
        end
    end

endmodule
