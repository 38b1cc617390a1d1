// ============================================================================
// cislane_trim_select.sv      Late select between two ready values
// ============================================================================

`timescale 1ns / 1ps

// The flow keeps this module whole (SYNTH_KEEP_MODULES), so synthesis cannot
// fold select into the logic that makes high and low, and a late select
// passes a single gate.
module cislane_trim_select #(
    parameter int Width = 1
) (
    input  logic             select,
    input  logic [Width-1:0] high,
    input  logic [Width-1:0] low,
    output logic [Width-1:0] chosen
);

    assign chosen = select ? high : low;

endmodule
