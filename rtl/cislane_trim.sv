// ============================================================================
// cislane_trim.sv      Lane offset trim controller
// ============================================================================

`timescale 1ns / 1ps

// A search begins on a rising edge of start while no search runs. A start
// edge during a search is ignored, so a long start pulse cannot run a second
// search. start_last is cleared by reset, so start held high through reset
// begins a search at the first clock edge after it.
//
// Reset is asynchronous and also ends a search. test, swap, clamp and done
// fall, code returns to 0 and trim follows fuse again.
module cislane_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] fuse,
    output logic       test,
    output logic       swap,
    output logic [5:0] trim,
    output logic [5:0] code,
    output logic       clamp,
    output logic       done
);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic       start_last;
    logic       start_rise;
    logic       second_pass;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic [5:0] trial;
    logic [5:0] first_code;
    logic [4:0] wait_count;

    logic       keep;
    logic [5:0] kept;
    logic [5:0] next_bit;
    logic [6:0] sum_dropped;
    logic [6:0] sum_kept;
    logic       end_code;

    assign start_rise = start & ~start_last;

    // The comparator is clocked late in the hold phase, once its preamplifier
    // has settled on the sample, so its decision arrives after the next clock
    // edge and is read one cycle later.
    localparam logic [4:0] DecisionLatency = 5'd1;

    // Extra cycles before a trial is read. The followers' self-heating leaves
    // a tail of several nanoseconds after each code step, in proportion to
    // the step, so the larger steps wait longer.
    function automatic logic [4:0] settle_cycles(input logic [2:0] index);
        case (index)
            3'd5:    return 5'd11 + DecisionLatency;
            3'd4:    return 5'd9 + DecisionLatency;
            3'd3:    return 5'd6 + DecisionLatency;
            3'd2:    return 5'd2 + DecisionLatency;
            3'd1:    return 5'd0 + DecisionLatency;
            default: return 5'd0 + DecisionLatency;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    // A high decision means the held offset is still positive, so the bit is
    // kept. The second pass crosses the comparator inputs and inverts the
    // decision, so the comparator offset enters both codes with opposite sign.
    assign keep = second_pass ? ~cmp : cmp;

    // trial is a register equal to result with the bit under trial set, so
    // trim leaves a flip-flop. cmp arrives late in the cycle, so it only
    // selects between values that are ready from the registers.
    assign kept     = keep ? trial : result;
    assign next_bit = 6'd1 << (bit_index - 3'd1);

    // Half-step rounding of the mean of the two pass codes: each pass floors
    // the crossing, so the plain mean is biased down by half a step. The
    // last code is result with bit 0 taken from the decision.
    assign sum_dropped = {1'b0, first_code} + {1'b0, result} + 7'd1;
    assign sum_kept    = {1'b0, first_code} + {1'b0, result} + 7'd2;

    // A pass ends at code 0 when its last bit is dropped from 0, and at 63
    // when it is kept on 62.
    assign end_code = keep ? (result == 6'd62) : (result == 6'd0);

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test        <= 1'b0;
            swap        <= 1'b0;
            second_pass <= 1'b0;
            bit_index   <= 3'd5;
            result      <= 6'd0;
            trial       <= 6'd32;
            first_code  <= 6'd0;
            wait_count  <= 5'd0;
            code        <= 6'd0;
            clamp       <= 1'b0;
            done        <= 1'b0;
        end else if (!test) begin
            if (start_rise) begin
                test        <= 1'b1;
                second_pass <= 1'b0;
                bit_index   <= 3'd5;
                result      <= 6'd0;
                trial       <= 6'd32;
                wait_count  <= settle_cycles(3'd5);
                clamp       <= 1'b0;
                done        <= 1'b0;
            end
        end else if (wait_count != 5'd0) begin
            wait_count <= wait_count - 5'd1;
        end else if (bit_index == 3'd0) begin
            if (end_code) clamp <= 1'b1;

            if (!second_pass) begin
                first_code  <= {result[5:1], keep};
                second_pass <= 1'b1;
                swap        <= 1'b1;
                bit_index   <= 3'd5;
                result      <= 6'd0;
                trial       <= 6'd32;
                wait_count  <= settle_cycles(3'd5);
            end else begin
                code <= keep ? sum_kept[6:1] : sum_dropped[6:1];
                test <= 1'b0;
                swap <= 1'b0;
                done <= 1'b1;
            end
        end else begin
            result     <= kept;
            trial      <= kept | next_bit;
            bit_index  <= bit_index - 3'd1;
            wait_count <= settle_cycles(bit_index - 3'd1);
        end
    end

    // ------------------------------------------------------------------------
    // Trim
    // ------------------------------------------------------------------------

    // Mission mode (test low) takes the fuses, also after done. The result
    // stays on code for the fuses until the next search or reset.
    assign trim = test ? trial : fuse;

endmodule
