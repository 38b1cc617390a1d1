// ============================================================================
// cislane_trim_tb.sv      Self-checking testbench of the trim controller
// ============================================================================

`timescale 1ns / 1ps

module cislane_trim_tb;

    localparam int Step        = 16;
    localparam int SearchLimit = 200;
    localparam int CycleLimit  = 20000;

    // ------------------------------------------------------------------------
    // Controller under test and its lane
    // ------------------------------------------------------------------------

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [5:0] fuse = 6'd0;
    int         lane_offset = 0;
    int         comp_offset = 0;
    logic       stuck = 1'b0;
    logic       stuck_level = 1'b0;

    logic       lane_cmp, cmp;
    logic       test, swap, clamp, done;
    logic [5:0] trim, code;

    assign cmp = stuck ? stuck_level : lane_cmp;

    cislane_trim dut (
        clk, rst_n, start, cmp, fuse, test, swap, trim, code, clamp, done
    );

    cislane_lane_model #(.Step(Step)) lane (
        .clk(clk), .test(test), .swap(swap), .trim(trim),
        .lane_offset(lane_offset), .comp_offset(comp_offset), .cmp(lane_cmp)
    );

    // ------------------------------------------------------------------------
    // Signed-off controller beside it, with a lane of its own
    // ------------------------------------------------------------------------

    logic       signed_lane_cmp, signed_cmp;
    logic       signed_test, signed_swap, signed_clamp, signed_done;
    logic [5:0] signed_trim, signed_code;

    assign signed_cmp = stuck ? stuck_level : signed_lane_cmp;

    cislane_trim_signed signed_dut (
        clk, rst_n, start, signed_cmp, fuse, signed_test, signed_swap,
        signed_trim, signed_code, signed_clamp, signed_done
    );

    cislane_lane_model #(.Step(Step)) signed_lane (
        .clk(clk), .test(signed_test), .swap(signed_swap), .trim(signed_trim),
        .lane_offset(lane_offset), .comp_offset(comp_offset), .cmp(signed_lane_cmp)
    );

    // ------------------------------------------------------------------------
    // Clock, cycle count and time-out
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;
    int cycle    = 0;

    always #1 clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    // The time-out counts cycles and ends the run with a failure of its own.
    initial begin
        repeat (CycleLimit) @(posedge clk);
        $display("FAIL time-out after %0d cycles", CycleLimit);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string case_name = "";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (cycle %0d)", case_name, what, cycle);
        end
    endtask

    // Last trial of each pass, sampled after every rising edge
    logic [5:0] last_trial [2];

    always @(posedge clk) begin
        #0.2;
        if (test === 1'b1) last_trial[swap === 1'b1] = trim;
    end

    // Ideal code of a pass: the number of codes above 0 that the reference
    // lane keeps. The second pass keeps a code whose held offset minus the
    // comparator offset is not negative, because its decision is inverted.
    function automatic bit model_keep(input int pass, input int trial_code);
        int held;
        held = lane_offset - Step * (trial_code - 32);
        if (stuck) return pass == 0 ? stuck_level : !stuck_level;
        return pass == 0 ? (held + comp_offset > 0) : (held - comp_offset >= 0);
    endfunction

    function automatic int model_code(input int pass);
        int count = 0;
        for (int trial_code = 1; trial_code < 64; trial_code++)
            if (model_keep(pass, trial_code)) count++;
        return count;
    endfunction

    function automatic int pass_code(input int pass);
        int trial_code;
        trial_code = last_trial[pass];
        return model_keep(pass, trial_code) ? trial_code : trial_code - 1;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic reset_all();
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(negedge clk);
        #0.5 rst_n = 1'b1;
    endtask

    // One start pulse across one rising edge, between two falling edges
    task automatic pulse_start();
        @(negedge clk);
        #0.5 start = 1'b1;
        @(negedge clk);
        #0.5 start = 1'b0;
    endtask

    // Cycles from the start edge to the rising edge that raises done, or -1
    task automatic wait_done(output int cycles);
        cycles = -1;
        for (int count = 1; count <= SearchLimit; count++) begin
            @(posedge clk);
            #0.2;
            if (done === 1'b1) begin
                cycles = count;
                break;
            end
        end
        check(cycles > 0, $sformatf("no done within %0d cycles", SearchLimit));
    endtask

    // A search from idle, checked against the reference lane
    task automatic search(input string name, input int lane_value, input int comp_value,
                          input int parity_first, input int parity_second,
                          input bit expect_clamp, output int cycles);
        int first, second, expected;
        case_name   = name;
        lane_offset = lane_value;
        comp_offset = comp_value;
        last_trial  = '{6'bx, 6'bx};
        pulse_start();
        wait_done(cycles);

        first    = model_code(0);
        second   = model_code(1);
        expected = (first + second + 1) / 2;

        if (parity_first >= 0) begin
            check(first % 2 == parity_first && second % 2 == parity_second,
                  $sformatf("pass codes %0d and %0d are not of the case's parity", first, second));
        end
        check(pass_code(0) == first,
              $sformatf("first pass ended at %0d, expected %0d", pass_code(0), first));
        check(pass_code(1) == second,
              $sformatf("second pass ended at %0d, expected %0d", pass_code(1), second));
        check(code === expected[5:0],
              $sformatf("code %0d, expected %0d from %0d and %0d", code, expected, first, second));
        check(clamp === expect_clamp, $sformatf("clamp %b, expected %b", clamp, expect_clamp));
        check(test === 1'b0 && swap === 1'b0, "test or swap high after done");
        check(trim === fuse, $sformatf("trim %0d after done, fuse %0d", trim, fuse));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int cycles, reference_cycles, restart_cycles;
    logic [5:0] mission_fuses [5] = '{6'd0, 6'd63, 6'd21, 6'd42, 6'd34};
    int mismatches;
    bit compare_signed = 1'b0;

    // Every output of the two controllers after every rising edge. trim is
    // compared while test is high, because after done it now follows fuse.
    always @(posedge clk) begin
        #0.2;
        if (compare_signed) begin
            checks++;
            if (test !== signed_test || swap !== signed_swap || code !== signed_code ||
                clamp !== signed_clamp || done !== signed_done ||
                (signed_test === 1'b1 && trim !== signed_trim)) begin
                failures++;
                mismatches++;
                $display("FAIL %s: cycle %0d test %b/%b swap %b/%b trim %0d/%0d code %0d/%0d clamp %b/%b done %b/%b",
                         case_name, cycle, test, signed_test, swap, signed_swap, trim, signed_trim,
                         code, signed_code, clamp, signed_clamp, done, signed_done);
            end
        end
    end

    // A single search from reset with blank fuses, timed as in the trim
    // search deck: reset released between edges, start across one edge.
    task automatic signed_search(input string name, input int lane_value, input int comp_value,
                                 input bit stuck_value, input bit stuck_on);
        int count;
        case_name   = name;
        lane_offset = lane_value;
        comp_offset = comp_value;
        stuck       = stuck_on;
        stuck_level = stuck_value;
        fuse        = 6'd0;
        mismatches  = 0;
        @(negedge clk);
        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(posedge clk);
        #0.9 rst_n = 1'b1;
        @(posedge clk);
        compare_signed = 1'b1;
        #0.5 start = 1'b1;
        @(posedge clk);
        #0.5 start = 1'b0;
        count = 0;
        while (signed_done !== 1'b1 && count < SearchLimit) begin
            @(posedge clk);
            count++;
        end
        check(signed_done === 1'b1, "reference controller did not finish");
        repeat (4) @(posedge clk);
        #0.3 compare_signed = 1'b0;
        check(mismatches == 0, $sformatf("%0d cycles differ from the reference controller", mismatches));
        stuck = 1'b0;
    endtask

    initial begin
        reset_all();

        // Parity of the two pass codes
        search("even_even", 40, 37, 0, 0, 1'b0, cycles);
        search("even_odd", 44, 27, 0, 1, 1'b0, cycles);
        search("odd_even", -35, 22, 1, 0, 1'b0, cycles);
        search("odd_odd", 70, -19, 1, 1, 1'b0, cycles);
        search("centre", 3, 2, -1, -1, 1'b0, reference_cycles);
        check(reference_cycles == 84, $sformatf("search took %0d cycles, expected 84", reference_cycles));

        // Ends of the range
        search("range_high", 800, 5, 1, 1, 1'b1, cycles);
        search("range_low", -800, 5, 0, 0, 1'b1, cycles);
        search("one_pass_high", 450, 120, 1, 0, 1'b1, cycles);
        search("one_pass_low", -440, -100, 0, 0, 1'b1, cycles);
        search("clear_after_clamp", -23, 30, 0, 0, 1'b0, cycles);

        // Comparator stuck, which must clamp
        stuck = 1'b1;
        stuck_level = 1'b1;
        search("cmp_stuck_high", 0, 0, 1, 0, 1'b1, cycles);
        stuck_level = 1'b0;
        search("cmp_stuck_low", 0, 0, 0, 1, 1'b1, cycles);
        stuck = 1'b0;

        // Start during a search is ignored
        case_name   = "start_during_search";
        lane_offset = 3;
        comp_offset = 2;
        last_trial  = '{6'bx, 6'bx};
        pulse_start();
        repeat (10) @(posedge clk);
        pulse_start();
        repeat (40) @(posedge clk);
        pulse_start();
        wait_done(restart_cycles);
        check(restart_cycles == reference_cycles - 52,
              $sformatf("done %0d cycles after the last start, expected %0d", restart_cycles,
                        reference_cycles - 52));
        check(code === 6'(model_code(0) + model_code(1) + 1 >> 1), $sformatf("code %0d after ignored starts", code));

        // Start held high through done does not begin another search
        case_name = "start_held";
        @(negedge clk);
        #0.5 start = 1'b1;
        wait_done(cycles);
        repeat (20) begin
            @(posedge clk);
            #0.2 check(test === 1'b0 && done === 1'b1, "search ran again with start held high");
        end
        @(negedge clk);
        start = 1'b0;

        // Mission mode after done: trim follows fuse, code stays
        case_name = "mission_after_done";
        lane_offset = 44;
        comp_offset = 27;
        pulse_start();
        wait_done(cycles);
        foreach (mission_fuses[index]) begin
            @(negedge clk);
            fuse = mission_fuses[index];
            #0.1 check(trim === fuse, $sformatf("trim %0d with fuse %0d", trim, fuse));
            repeat (3) @(posedge clk);
            #0.2;
            check(trim === fuse, $sformatf("trim %0d with fuse %0d", trim, fuse));
            check(code === 6'd35 && done === 1'b1 && test === 1'b0 && swap === 1'b0,
                  $sformatf("code %0d done %b test %b swap %b in mission mode", code, done, test, swap));
        end

        // Reset in the second pass, after the first pass has clamped
        case_name   = "reset_during_search";
        fuse        = 6'd45;
        stuck       = 1'b1;
        stuck_level = 1'b1;
        pulse_start();
        repeat (60) @(posedge clk);
        #0.2 check(test === 1'b1 && swap === 1'b1 && clamp === 1'b1, "not in a clamped second pass");
        #0.5 rst_n = 1'b0;
        #0.1;
        check(test === 1'b0 && swap === 1'b0 && clamp === 1'b0 && done === 1'b0,
              $sformatf("test %b swap %b clamp %b done %b in reset", test, swap, clamp, done));
        check(trim === fuse, $sformatf("trim %0d in reset, fuse %0d", trim, fuse));
        check(code === 6'd0, $sformatf("code %0d in reset", code));
        repeat (3) @(posedge clk);
        #0.2 check(test === 1'b0 && trim === fuse && done === 1'b0, "reset did not hold");
        @(negedge clk);
        rst_n = 1'b1;
        stuck = 1'b0;
        repeat (5) @(posedge clk);
        #0.2 check(test === 1'b0 && trim === fuse && done === 1'b0, "search ran after reset without start");
        fuse = 6'd0;
        search("search_after_reset", -60, 13, 1, 1, 1'b0, cycles);
        check(cycles == reference_cycles, $sformatf("search after reset took %0d cycles", cycles));

        // Unchanged timing of a single search from reset with blank fuses
        signed_search("signed_centre", 3, 2, 1'b0, 1'b0);
        signed_search("signed_even_even", 40, 37, 1'b0, 1'b0);
        signed_search("signed_even_odd", 44, 27, 1'b0, 1'b0);
        signed_search("signed_odd_even", -35, 22, 1'b0, 1'b0);
        signed_search("signed_odd_odd", 70, -19, 1'b0, 1'b0);
        signed_search("signed_range_high", 800, 5, 1'b0, 1'b0);
        signed_search("signed_range_low", -800, 5, 1'b0, 1'b0);
        signed_search("signed_stuck_high", 0, 0, 1'b1, 1'b1);
        signed_search("signed_stuck_low", 0, 0, 1'b0, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
