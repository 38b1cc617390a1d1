// ============================================================================
// cislane_trim_signed.sv      Reference copy of the earlier trim controller
// ============================================================================

`timescale 1ns / 1ps

// The controller of commit bfe964a, one register per state and trim decoded
// after them, with bits 1 and 0 given the one-cycle wait of the current design.

module cislane_trim_signed (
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

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        FINISHED
    } state_t;

    state_t     state;
    logic       second_pass;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic [5:0] first_code;
    logic [4:0] wait_count;

    logic [5:0] trial;
    logic       keep;
    logic [5:0] last_code;
    logic [6:0] code_sum;

    assign trial = result | (6'd1 << bit_index);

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
            3'd1:    return 5'd1 + DecisionLatency;
            default: return 5'd1 + DecisionLatency;
        endcase
    endfunction

    // A high decision means the held offset is still positive, so the bit is
    // kept. The second pass crosses the comparator inputs and inverts the
    // decision, so the comparator offset enters both codes with opposite sign.
    assign keep = second_pass ? ~cmp : cmp;

    assign last_code = result | {5'd0, keep};

    // Half-step rounding of the mean of the two pass codes: each pass floors
    // the crossing, so the plain mean is biased down by half a step.
    assign code_sum = {1'b0, first_code} + {1'b0, last_code} + 7'd1;

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            second_pass <= 1'b0;
            bit_index   <= 3'd5;
            result      <= 6'd0;
            first_code  <= 6'd0;
            wait_count  <= 5'd0;
            code        <= 6'd0;
            clamp       <= 1'b0;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start) begin
                        state       <= SEARCH;
                        second_pass <= 1'b0;
                        bit_index   <= 3'd5;
                        result      <= 6'd0;
                        wait_count  <= settle_cycles(3'd5);
                        clamp       <= 1'b0;
                        done        <= 1'b0;
                    end
                end

                SEARCH: begin
                    if (wait_count != 5'd0) begin
                        wait_count <= wait_count - 5'd1;
                    end else begin
                        if (bit_index == 3'd0) begin
                            if (last_code == 6'd0 || last_code == 6'd63) clamp <= 1'b1;

                            if (!second_pass) begin
                                first_code  <= last_code;
                                second_pass <= 1'b1;
                                bit_index   <= 3'd5;
                                result      <= 6'd0;
                                wait_count  <= settle_cycles(3'd5);
                            end else begin
                                code  <= code_sum[6:1];
                                state <= FINISHED;
                                done  <= 1'b1;
                            end
                        end else begin
                            if (keep) result <= trial;
                            bit_index  <= bit_index - 3'd1;
                            wait_count <= settle_cycles(bit_index - 3'd1);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign test = (state == SEARCH);
    assign swap = (state == SEARCH) && second_pass;

    always_comb begin
        case (state)
            SEARCH:   trim = trial;
            FINISHED: trim = code;
            default:  trim = fuse;
        endcase
    end

endmodule
