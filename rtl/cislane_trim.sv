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

    // trial is the code under trial, so trim leaves a flip-flop. It is reset
    // to 0, which trim does not show, because a flip-flop set to 1 costs an
    // inverter on the way to the pin. sum is the first pass code plus the
    // bits kept so far plus one, with the first pass code taken as 0 during
    // the first pass.
    typedef struct packed {
        logic       test;
        logic       swap;
        logic       second_pass;
        logic [2:0] bit_index;
        logic [5:0] trial;
        logic [4:0] wait_count;
        logic [6:0] sum;
        logic [5:0] code;
        logic       clamp;
        logic       done;
    } state_t;

    function automatic state_t idle();
        state_t value;
        value.test        = 1'b0;
        value.swap        = 1'b0;
        value.second_pass = 1'b0;
        value.bit_index   = 3'd5;
        value.trial       = 6'd0;
        value.wait_count  = 5'd0;
        value.sum         = 7'd1;
        value.code        = 6'd0;
        value.clamp       = 1'b0;
        value.done        = 1'b0;
        return value;
    endfunction

    state_t      state;
    state_t      after_high;
    state_t      after_low;
    state_t      next_state;
    logic [19:0] decided;
    logic        start_last;
    logic        start_rise;
    logic [5:0]  result;
    logic [6:0]  sum_kept;
    logic        at_low_end;
    logic        at_high_end;
    logic        reading;

    assign start_rise = start & ~start_last;

    // The bits kept so far are the trial without the bit under trial.
    assign result = state.trial & ~(6'd1 << state.bit_index);

    // The comparator is clocked late in the hold phase, once its preamplifier
    // has settled on the sample, so its decision arrives after the next clock
    // edge and is read one cycle later.
    localparam logic [4:0] DecisionLatency = 5'd1;

    // Extra cycles before a trial is read. The followers' self-heating leaves
    // a tail of several nanoseconds after each code step, in proportion to
    // the step, so the larger steps wait longer. Bits 1 and 0 wait one cycle
    // too, because at the slow corner trim reaches the lane only about 0.1 ns
    // before the first sampling edge after its change.
    function automatic logic [4:0] settle_cycles(input logic [2:0] index);
        case (index)
            3'd5:    return 5'd11 + DecisionLatency;
            3'd4:    return 5'd9 + DecisionLatency;
            3'd3:    return 5'd6 + DecisionLatency;
            3'd2:    return 5'd2 + DecisionLatency;
            3'd1:    return 5'd1 + DecisionLatency;
            default: return 5'd1 + DecisionLatency;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Decision look-ahead
    // ------------------------------------------------------------------------

    // These registers follow sum, bit_index and trial one edge late. Every
    // read is preceded by a waiting edge (DecisionLatency is at least 1), on
    // which those stay put, so the look-ahead is current at every read and
    // no adder or comparison lies behind cmp.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_kept    <= 7'd0;
            at_low_end  <= 1'b0;
            at_high_end <= 1'b0;
        end else begin
            sum_kept    <= state.sum + (7'd1 << state.bit_index);
            at_low_end  <= (result == 6'd0);
            at_high_end <= (result == 6'd62);
        end
    end

    // reading is high in the cycle that ends with a read, so the wait count
    // is decoded a cycle early.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reading <= 1'b0;
        else        reading <= after_low.test && after_low.wait_count == 5'd0;
    end

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    // Next state for a decision. A high decision means the held offset is
    // still positive, so the bit is kept. The second pass crosses the
    // comparator inputs and inverts the decision, so the comparator offset
    // enters both codes with opposite sign. Each pass floors the crossing,
    // so the mean of the two pass codes is rounded half up. A pass ends at
    // code 0 when its last bit is dropped from 0, and at 63 when it is kept
    // on 62.
    function automatic state_t advance(input state_t     now,
                                       input logic       high,
                                       input logic       start_edge,
                                       input logic       read_edge,
                                       input logic [6:0] sum_if_kept,
                                       input logic       low_end,
                                       input logic       high_end);
        state_t     next;
        logic       keep;
        logic [5:0] kept_bits;
        next      = now;
        keep      = now.second_pass ? ~high : high;
        kept_bits = now.trial & ~(6'd1 << now.bit_index);

        if (!now.test) begin
            if (start_edge) begin
                next            = idle();
                next.test       = 1'b1;
                next.trial      = 6'd32;
                next.wait_count = settle_cycles(3'd5);
                next.code       = now.code;
            end
        end else if (!read_edge) begin
            next.wait_count = now.wait_count - 5'd1;
        end else if (now.bit_index == 3'd0) begin
            if (keep ? high_end : low_end) next.clamp = 1'b1;

            if (!now.second_pass) begin
                if (keep) next.sum = sum_if_kept;
                next.second_pass = 1'b1;
                next.swap        = 1'b1;
                next.bit_index   = 3'd5;
                next.trial       = 6'd32;
                next.wait_count  = settle_cycles(3'd5);
            end else begin
                next.code = keep ? sum_if_kept[6:1] : now.sum[6:1];
                next.test = 1'b0;
                next.swap = 1'b0;
                next.done = 1'b1;
            end
        end else begin
            if (keep) next.sum = sum_if_kept;
            next.trial      = (keep ? now.trial : kept_bits) | (6'd1 << (now.bit_index - 3'd1));
            next.bit_index  = now.bit_index - 3'd1;
            next.wait_count = settle_cycles(now.bit_index - 3'd1);
        end
        return next;
    endfunction

    // cmp arrives late in the cycle, so both next states are worked out from
    // the registers and the decision only selects between them. Only trial,
    // sum, code and clamp depend on it.
    assign after_high = advance(state, 1'b1, start_rise, reading, sum_kept, at_low_end, at_high_end);
    assign after_low  = advance(state, 1'b0, start_rise, reading, sum_kept, at_low_end, at_high_end);

    assign next_state = {after_low.test, after_low.swap, after_low.second_pass, after_low.bit_index,
                         decided[19:14], after_low.wait_count, decided[13:0], after_low.done};

    cislane_trim_select #(.Width(20)) decision_select (
        .select (cmp),
        .high   ({after_high.trial, after_high.sum, after_high.code, after_high.clamp}),
        .low    ({after_low.trial, after_low.sum, after_low.code, after_low.clamp}),
        .chosen (decided)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_last <= 1'b0;
        else        start_last <= start;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) state <= idle();
        else        state <= next_state;
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign test  = state.test;
    assign swap  = state.swap;
    assign code  = state.code;
    assign clamp = state.clamp;
    assign done  = state.done;

    // Mission mode (test low) takes the fuses, also after done. The result
    // stays on code for the fuses until the next search or reset.
    cislane_trim_select #(.Width(6)) trim_select (
        .select (state.test),
        .high   (state.trial),
        .low    (fuse),
        .chosen (trim)
    );

endmodule
