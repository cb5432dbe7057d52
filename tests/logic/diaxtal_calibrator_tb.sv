// ----------------------------------------------------------------------------
// diaxtal_calibrator_tb.sv    Calibrator testbench with an envelope model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Run with "vvp -N": a failed case ends on $stop, which then exits with 1
// and keeps the summary as the last line of the log.

module diaxtal_calibrator_tb;

    localparam real LSB    = 0.09;
    localparam int  LAG    = 3;
    localparam int  PERIOD = 20;

    // ------------------------------------------------------------------------
    // Clock and devices under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       above = 1'b0;
    logic [3:0] wait_log2 = 4'd5;
    logic [4:0] code;
    logic       done;
    logic       fail;

    logic       fresh_rst_n  = 1'bx;
    logic       fresh_above  = 1'bx;
    logic [3:0] fresh_wait   = 4'bxxxx;
    logic [4:0] fresh_code;
    logic       fresh_done;
    logic       fresh_fail;

    always #(PERIOD / 2) clk = ~clk;

    diaxtal_calibrator dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .above     (above),
        .wait_log2 (wait_log2),
        .code      (code),
        .done      (done),
        .fail      (fail)
    );

    // Never leaves reset, so its inputs can stay unknown.
    diaxtal_calibrator fresh (
        .clk       (clk),
        .rst_n     (fresh_rst_n),
        .above     (fresh_above),
        .wait_log2 (fresh_wait),
        .code      (fresh_code),
        .done      (fresh_done),
        .fail      (fresh_fail)
    );

    // ------------------------------------------------------------------------
    // Envelope model
    // ------------------------------------------------------------------------

    real        threshold    = 0.0;
    int         drop         = 0;
    logic       collapse     = 1'b0;
    logic       force_enable = 1'b0;
    logic       force_level  = 1'b0;
    logic [4:0] code_lag [LAG];

    function automatic real amplitude(input int step);
        if (step <= 0)
            return 0.0;
        return LSB * step;
    endfunction

    function automatic real threshold_for(input int target);
        return amplitude(target - 1) + 0.1 * LSB;
    endfunction

    always @(posedge clk) begin
        code_lag[0] <= code;
        for (int stage = 1; stage < LAG; stage++)
            code_lag[stage] <= code_lag[stage - 1];
    end

    // The comparator changes on the falling edge, away from the sampling edge.
    always @(negedge clk) begin
        if (force_enable)
            above <= force_level;
        else if (collapse)
            above <= 1'b0;
        else
            above <= amplitude(int'(code_lag[LAG - 1]) - drop) > threshold;
    end

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    int    passed = 0;
    int    failed = 0;
    int    case_errors;
    string case_name;

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            case_errors++;
            $display("  %s: %s (code=%0d done=%b fail=%b at %0t)",
                     case_name, what, code, done, fail, $time);
        end
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s", case_name);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    function automatic int wait_cycles();
        return 1 << wait_log2;
    endfunction

    task automatic start_search(input int log2_length, input real level);
        @(negedge clk);
        rst_n        = 1'b0;
        wait_log2    = 4'(log2_length);
        threshold    = level;
        drop         = 0;
        collapse     = 1'b0;
        repeat (LAG + 2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Returns the posedges counted from reset release until done or fail.
    task automatic finish_search(output int cycles);
        cycles = 0;
        while (!(done || fail) && cycles < 64 * wait_cycles()) begin
            @(posedge clk);
            #1;
            cycles++;
        end
    endtask

    task automatic expect_lock(input int target);
        int cycles;
        finish_search(cycles);
        expect_true(done === 1'b1, "done not set");
        expect_true(fail === 1'b0, "fail set");
        expect_true(code === 5'(target), $sformatf("locked on %0d, expected %0d", code, target));
        repeat (4 * wait_cycles()) @(posedge clk);
        #1;
        expect_true(code === 5'(target) && done === 1'b1, "code not held after done");
    endtask

    task automatic lock_case(input int target, input int log2_length);
        begin_case($sformatf("lock_code_%0d_wait_log2_%0d", target, log2_length));
        start_search(log2_length, threshold_for(target));
        expect_lock(target);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Trial sequence
    // ------------------------------------------------------------------------

    // Each entry is a code and the posedges it was held. The last entry ends
    // when done rises and covers the recovery wait and the check wait.
    task automatic sequence_case(input int log2_length);
        int         expected_code [8] = '{31, 15, 31, 23, 19, 17, 16, 17};
        int         expected_span [8] = '{1, 1, 1, 1, 1, 1, 1, 2};
        int         seen_code [16];
        int         seen_span [16];
        int         entries;
        int         cycles;
        int         total;
        logic [4:0] previous;

        begin_case($sformatf("trial_sequence_17_wait_log2_%0d", log2_length));
        start_search(log2_length, threshold_for(17));
        entries  = 0;
        cycles   = 0;
        total    = 0;
        previous = code;
        while (entries < 16 && total < 64 * wait_cycles()) begin
            @(posedge clk);
            #1;
            cycles++;
            total++;
            if (code !== previous || done === 1'b1) begin
                seen_code[entries] = previous;
                seen_span[entries] = cycles;
                entries++;
                cycles   = 0;
                previous = code;
                if (done === 1'b1)
                    break;
            end
        end

        expect_true(entries == 8, $sformatf("%0d code steps, expected 8", entries));
        for (int index = 0; index < 8 && index < entries; index++) begin
            expect_true(seen_code[index] == expected_code[index] &&
                        seen_span[index] == expected_span[index] * wait_cycles(),
                        $sformatf("step %0d held code %0d for %0d cycles, expected %0d for %0d",
                                  index, seen_code[index], seen_span[index],
                                  expected_code[index], expected_span[index] * wait_cycles()));
        end
        expect_true(done === 1'b1 && fail === 1'b0 && code === 5'd17, "search did not end on 17");
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Special cases
    // ------------------------------------------------------------------------

    task automatic reset_unknown_case();
        int unknown;
        logic [6:0] outputs;

        begin_case("reset_with_unknown_inputs");
        unknown = 0;
        repeat (2) @(posedge clk);
        #3;
        fresh_rst_n = 1'b0;
        #1;
        outputs = {fresh_fail, fresh_done, fresh_code};
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        repeat (3) @(posedge clk);
        #1;
        outputs = {fresh_fail, fresh_done, fresh_code};
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        $display("unknown_outputs = %0d", unknown);
        expect_true(unknown == 0, "unknown outputs in reset");
        expect_true(fresh_code === 5'd31 && fresh_done === 1'b0 && fresh_fail === 1'b0,
                    "reset values are not code 31, done 0, fail 0");
        end_case();
    endtask

    task automatic startup_pulse_case();
        logic [4:0] lowest;

        begin_case("startup_pulse_without_oscillation");
        @(negedge clk);
        force_enable = 1'b1;
        force_level  = 1'b0;
        start_search(5, threshold_for(8));
        force_enable = 1'b1;
        force_level  = 1'b1;
        repeat (8) @(negedge clk);
        force_level = 1'b0;

        lowest = 5'd31;
        for (int cycle = 8; cycle < 4 * wait_cycles() - 1; cycle++) begin
            @(posedge clk);
            #1;
            if (code < lowest)
                lowest = code;
        end
        expect_true(fail === 1'b0, "fail set before the fourth wait ended");
        @(posedge clk);
        #1;
        expect_true(fail === 1'b1, "fail not set at the end of the fourth wait");
        repeat (4 * wait_cycles()) @(posedge clk);
        #1;
        expect_true(lowest === 5'd31 && code === 5'd31, "code left 31");
        expect_true(fail === 1'b1 && done === 1'b0, "expected fail 1, done 0");
        force_enable = 1'b0;
        end_case();
    endtask

    // A sample taken at a falling edge reaches the end of a wait (posedge
    // last) through the two synchroniser stages, so the four samples that
    // count are those of the falling edges after posedges last - 6 to last - 3.
    function automatic logic sample_level(input int edge_index);
        int length;
        length = wait_cycles();
        if (edge_index >= length - 5 && edge_index <= length - 3)
            return 1'b1;
        if (edge_index >= 2 * length - 10 && edge_index <= 2 * length - 3)
            return edge_index != 2 * length - 6;
        if (edge_index >= 3 * length - 6 && edge_index <= 3 * length - 3)
            return 1'b1;
        return 1'b0;
    endfunction

    // Three high samples, then four with the oldest low, then exactly four.
    task automatic four_sample_case();
        int first_change;

        begin_case("pass_needs_last_four_samples");
        @(negedge clk);
        force_enable = 1'b1;
        force_level  = 1'b0;
        start_search(5, threshold_for(8));
        first_change = 0;
        for (int cycle = 1; cycle <= 3 * wait_cycles(); cycle++) begin
            @(posedge clk);
            #1;
            if (code !== 5'd31 && first_change == 0)
                first_change = cycle;
            force_level = sample_level(cycle);
        end
        expect_true(first_change == 3 * wait_cycles(),
                    $sformatf("start-up passed at cycle %0d, expected %0d",
                              first_change, 3 * wait_cycles()));
        force_enable = 1'b0;
        expect_lock(8);
        end_case();
    endtask

    // With above held high every wait passes, from the start-up wait at
    // reset release on, and the search clears every bit.
    task automatic short_wait_case();
        int first_change;
        int cycles;

        begin_case("short_wait_stretched_to_eight_cycles");
        @(negedge clk);
        force_enable = 1'b1;
        force_level  = 1'b1;
        start_search(1, threshold_for(8));
        first_change = 0;
        cycles       = 0;
        while (!(done || fail) && cycles < 128) begin
            @(posedge clk);
            #1;
            cycles++;
            if (code !== 5'd31 && first_change == 0)
                first_change = cycles;
        end
        expect_true(first_change == 8, $sformatf("first trial at cycle %0d, expected 8", first_change));
        expect_true(cycles == 56, $sformatf("done at cycle %0d, expected 56", cycles));
        expect_true(done === 1'b1 && fail === 1'b0 && code === 5'd0, "expected lock on code 0");
        force_enable = 1'b0;
        end_case();
    endtask

    task automatic reset_mid_search_case();
        begin_case("reset_in_mid_search");
        start_search(5, threshold_for(20));
        repeat (3 * wait_cycles() + 10) @(posedge clk);
        #3;
        expect_true(code !== 5'd31 && done === 1'b0, "search not under way before reset");
        rst_n = 1'b0;
        #1;
        expect_true(code === 5'd31 && done === 1'b0 && fail === 1'b0,
                    "reset did not return code 31 at once");
        threshold = threshold_for(12);
        repeat (LAG + 2) @(negedge clk);
        rst_n = 1'b1;
        expect_lock(12);
        end_case();
    endtask

    task automatic check_raise_case();
        int cycles;

        begin_case("check_failure_raises_code");
        start_search(5, threshold_for(16));
        cycles = 0;
        while (code[0] !== 1'b0 && cycles < 64 * wait_cycles()) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        expect_true(code === 5'd16, "LSB trial not at 16");
        repeat (wait_cycles()) @(posedge clk);
        #1;
        drop = 1;
        expect_lock(17);
        end_case();
    endtask

    task automatic code_31_check_case();
        int cycles;

        begin_case("code_31_fails_check");
        start_search(5, threshold_for(8));
        cycles = 0;
        while (code === 5'd31 && cycles < 8 * wait_cycles()) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        collapse = 1'b1;
        expect_true(cycles == wait_cycles(), "start-up did not pass on the first wait");
        while (!(done || fail) && cycles < 64 * wait_cycles()) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        expect_true(fail === 1'b1 && done === 1'b0 && code === 5'd31,
                    "expected fail 1, done 0 at code 31");
        expect_true(cycles == 12 * wait_cycles(),
                    $sformatf("fail after %0d cycles, expected %0d", cycles, 12 * wait_cycles()));
        collapse = 1'b0;
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Case list
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;

        reset_unknown_case();
        lock_case(8, 5);
        lock_case(16, 5);
        lock_case(17, 5);
        lock_case(16, 8);
        sequence_case(5);
        sequence_case(4);
        startup_pulse_case();
        four_sample_case();
        short_wait_case();
        reset_mid_search_case();
        check_raise_case();
        code_31_check_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
