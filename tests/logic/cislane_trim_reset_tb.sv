// ============================================================================
// cislane_trim_reset_tb.sv      Outputs of the trim controller after reset
// ============================================================================

`timescale 1ns / 1ps

// Each unit holds one controller from power-up, with its own levels on start,
// cmp and fuse and its own clock during reset. After reset the clock runs and
// every unknown input goes to 0, because a search needs known inputs. fuse is
// never unknown, because trim passes it in mission mode by design.
module cislane_trim_reset_tb;

    localparam int Units = 3 * 3 * 4 * 3;

    logic clk_running = 1'b0;
    logic rst_n = 1'bx;
    logic released = 1'b0;
    int   unknown_outputs = 0;
    int   checked = 0;

    always #1 clk_running = ~clk_running;

    function automatic logic level(input int value);
        return value == 0 ? 1'b0 : value == 1 ? 1'b1 : 1'bx;
    endfunction

    for (genvar index = 0; index < Units; index++) begin : unit
        localparam int StartValue = index % 3;
        localparam int CmpValue   = (index / 3) % 3;
        localparam int ClockMode  = (index / 9) % 4;
        localparam int FuseValue  = index / 36;

        logic       clk, start, cmp;
        logic [5:0] fuse;
        logic       test, swap, clamp, done;
        logic [5:0] trim, code;

        // Clock in reset: low, high, unknown or running
        assign clk = released || ClockMode == 3 ? clk_running :
                     ClockMode == 2 ? 1'bx : 1'(ClockMode);

        assign start = released && StartValue == 2 ? 1'b0 : level(StartValue);
        assign cmp   = released && CmpValue == 2 ? 1'b0 : level(CmpValue);
        assign fuse  = FuseValue == 0 ? 6'd0 : FuseValue == 1 ? 6'd63 : 6'd42;

        cislane_trim dut (
            clk, rst_n, start, cmp, fuse, test, swap, trim, code, clamp, done
        );

        // Outputs that are x or z, in reset and after it
        function automatic int unknown_bits();
            logic [15:0] outputs;
            int          unknown = 0;
            outputs = {test, swap, trim, code, clamp, done};
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
            return unknown;
        endfunction

        task automatic count(input string when);
            int unknown;
            unknown = unknown_bits();
            if (unknown != 0) begin
                $display("FAIL %s: start %0d cmp %0d clock %0d fuse %0d: test %b swap %b trim %b code %b clamp %b done %b",
                         when, StartValue, CmpValue, ClockMode, FuseValue,
                         test, swap, trim, code, clamp, done);
            end
            unknown_outputs += unknown;
            checked++;
        endtask

        initial begin
            #9.5 count("in reset");
            #8.5 count("after reset");
        end
    end

    // ------------------------------------------------------------------------
    // Reset, release, report
    // ------------------------------------------------------------------------

    // rst_n is unknown at power-up and then driven low, because only an edge
    // on it starts the reset in simulation.
    initial begin
        #1   rst_n = 1'b0;
        #8.6 released = 1'b1;
        #0.3 rst_n = 1'b1;
        #9;
        $display("checked = %0d", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
