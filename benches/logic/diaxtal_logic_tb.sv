// ----------------------------------------------------------------------------
// diaxtal_logic_tb.sv    Calibrator around the model, and reset test
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Run with "vvp -N" and +cases=DIR, the folder of the model files. A failed
// case is counted and the run goes on, so the counts are always printed.

module diaxtal_logic_tb;

    localparam real PERIOD_NS    = 1000.0;
    localparam int  RESET_CYCLES = 2;
    localparam int  HOLD_WAITS   = 2;
    localparam int  WAIT_LIMIT   = 48;
    localparam int  COLD_ROUNDS  = 4;
    localparam int  COLD_RESET   = 8;
    localparam int  COLD_RUN     = 600;

    // ------------------------------------------------------------------------
    // Calibrator around the model
    // ------------------------------------------------------------------------

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       enable    = 1'b0;
    logic       pulse     = 1'b0;
    logic [3:0] wait_log2 = 4'd5;
    logic       model_above;
    logic       above;
    logic [4:0] code;
    logic       done;
    logic       fail;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    assign above = model_above | pulse;

    diaxtal_calibrator calibrator (
        .clk       (clk),
        .rst_n     (rst_n),
        .above     (above),
        .wait_log2 (wait_log2),
        .code      (code),
        .done      (done),
        .fail      (fail)
    );

    diaxtal_model model (
        .enable (enable),
        .code   (code),
        .above  (model_above)
    );

    // ------------------------------------------------------------------------
    // Calibrator for the reset test
    // ------------------------------------------------------------------------

    logic       cold_clk   = 1'bx;
    logic       cold_rst_n = 1'bx;
    logic       cold_above = 1'bx;
    logic [3:0] cold_wait  = 4'bxxxx;
    logic [4:0] cold_code;
    logic       cold_done;
    logic       cold_fail;

    diaxtal_calibrator cold (
        .clk       (cold_clk),
        .rst_n     (cold_rst_n),
        .above     (cold_above),
        .wait_log2 (cold_wait),
        .code      (cold_code),
        .done      (cold_done),
        .fail      (cold_fail)
    );

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    string      directory;
    int         cases           = 0;
    int         failures        = 0;
    int         unknown_outputs = 0;
    int         errors;
    string      notes;

    real        settled [0:31];

    int         expected [$];
    int         expected_end;
    bit         expected_fail;
    int         length;
    int         waits;
    bit         level;

    logic [4:0] seen [$];
    int         done_at;
    int         fail_at;
    int         stray;
    logic [4:0] last_lock;
    logic [4:0] r3_lock;

    function automatic int wait_cycles(input int bits);
        return 1 << ((bits < 3) ? 3 : bits);
    endfunction

    task automatic note(input string what);
        errors++;
        notes = {notes, "\n    ", what};
    endtask

    // ------------------------------------------------------------------------
    // Settled amplitude of the model
    // ------------------------------------------------------------------------

    // Rn falls with amplitude on every curve of the cases, so the settled
    // amplitude is the single point where Rn equals rk, or 0 where the
    // small-signal Rn is already below rk.
    function automatic real settle_code(input int c);
        real current;
        real low;
        real high;
        real middle;
        current = model.dac_current[c];
        low     = 1.0e-6;
        high    = 100.0;
        if (model.rn_at(current, low) <= model.rk) return 0.0;
        if (model.rn_at(current, high) > model.rk) return high;
        for (int step = 0; step < 80; step++) begin
            middle = 0.5 * (low + high);
            if (model.rn_at(current, middle) > model.rk) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // ------------------------------------------------------------------------
    // Predicted search
    // ------------------------------------------------------------------------

    function automatic bit compare(input bit previous, input real amplitude);
        if (amplitude > model.trip_rise) return 1'b1;
        if (amplitude < model.trip_fall) return 1'b0;
        return previous;
    endfunction

    // The decision at the end of a wait sees the comparator at the four
    // posedges from length - 5 to length - 2 after the code changed, through
    // the two synchroniser stages. A short wait therefore still sees the
    // level of the wait before, and the first wait after reset sees the
    // synchroniser's reset value. The envelope is taken as settled at every
    // later sample.
    function automatic bit decide(input int c);
        bit next;
        bit pass;
        int position;
        next = compare(level, settled[c]);
        pass = 1'b1;
        for (int sample = length - 5; sample <= length - 2; sample++) begin
            position = waits * length + sample;
            if (position <= 0) pass = 1'b0;
            else if (sample <= 0) pass = pass & level;
            else pass = pass & next;
        end
        level = next;
        waits++;
        expected.push_back(c);
        return pass;
    endfunction

    task automatic predict(input int cycles, input bit start_level);
        int value;
        int trial;
        bit started;
        expected.delete();
        length        = cycles;
        level         = start_level;
        waits         = 0;
        expected_fail = 1'b0;
        started       = 1'b0;

        for (int attempt = 0; attempt < 4 && !started; attempt++)
            started = decide(31);
        if (!started) begin
            expected_fail = 1'b1;
            expected_end  = waits;
        end else begin
            value = 31;
            for (int bit_index = 4; bit_index >= 0; bit_index--) begin
                trial = value & ~(1 << bit_index);
                if (decide(trial)) value = trial;
                else void'(decide(value));
            end
            while (!decide(value)) begin
                if (value == 31) begin
                    expected_fail = 1'b1;
                    break;
                end
                value++;
            end
            expected_end = waits;
        end
    endtask

    // ------------------------------------------------------------------------
    // Observed search
    // ------------------------------------------------------------------------

    // Records the code held in each wait from reset release until two waits
    // after done or fail, and counts code changes inside a wait.
    task automatic observe(input int cycles);
        logic [4:0] held;
        int         position;
        int         ended;
        seen.delete();
        done_at  = -1;
        fail_at  = -1;
        stray    = 0;
        held     = code;
        position = 0;
        while (position < WAIT_LIMIT * cycles) begin
            @(posedge clk);
            #1;
            position++;
            if (done === 1'b1 && done_at < 0) done_at = position;
            if (fail === 1'b1 && fail_at < 0) fail_at = position;
            if (position % cycles == 0) begin
                seen.push_back(held);
                held  = code;
                ended = (done_at > fail_at) ? done_at : fail_at;
                if (ended >= 0 && position >= ended + HOLD_WAITS * cycles) break;
            end else if (code !== held) begin
                stray++;
            end
        end
    endtask

    function automatic string expected_text();
        string text;
        text = "";
        foreach (expected[index]) text = {text, $sformatf(" %0d", expected[index])};
        return {text, $sformatf(", %s at cycle %0d", expected_fail ? "fail" : "done", expected_end * length)};
    endfunction

    function automatic string seen_text();
        string text;
        text = "";
        foreach (seen[index]) text = {text, $sformatf(" %0d", seen[index])};
        if (done_at >= 0) text = {text, $sformatf(", done at cycle %0d", done_at)};
        if (fail_at >= 0) text = {text, $sformatf(", fail at cycle %0d", fail_at)};
        return text;
    endfunction

    // ------------------------------------------------------------------------
    // Case steps
    // ------------------------------------------------------------------------

    task automatic begin_case(input string model_name, input int bits);
        errors = 0;
        notes  = "";
        @(negedge clk);
        rst_n  = 1'b0;
        enable = 1'b0;
        pulse  = 1'b0;

        // Two steps of the old parameters clear the envelope before the next
        // file changes the step.
        if (model.loaded) #(2.0 * model.step_s * 1.0e9);
        model.load({directory, "/", model_name, ".model"});
        for (int c = 0; c < 32; c++) settled[c] = settle_code(c);

        wait_log2 = 4'(bits);
        @(negedge clk);
        enable = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk);
    endtask

    task automatic release_and_check(input string name, input int target, input bit target_fail);
        int cycles;
        cycles = wait_cycles(wait_log2);
        predict(cycles, model_above);
        rst_n = 1'b1;
        observe(cycles);
        compare_search(target, target_fail);
    endtask

    task automatic compare_search(input int target, input bit target_fail);
        int cycles;
        cycles = wait_cycles(wait_log2);
        if (expected_fail != target_fail || (!target_fail && expected[$] != target))
            note($sformatf("the model predicts %s at %0d, the case was built for %s at %0d",
                           expected_fail ? "fail" : "done", expected[$],
                           target_fail ? "fail" : "done", target));
        if (seen.size() < expected.size()) begin
            note($sformatf("%0d waits seen, %0d expected", seen.size(), expected.size()));
        end else begin
            foreach (expected[index])
                if (seen[index] !== 5'(expected[index]))
                    note($sformatf("wait %0d held code %0d, expected %0d", index + 1, seen[index], expected[index]));
            for (int index = expected.size(); index < seen.size(); index++)
                if (seen[index] !== 5'(expected[$]))
                    note($sformatf("code %0d in wait %0d after the end", seen[index], index + 1));
        end
        if (expected_fail) begin
            if (fail_at != expected_end * cycles) note($sformatf("fail at cycle %0d", fail_at));
            if (done_at >= 0) note($sformatf("done at cycle %0d", done_at));
        end else begin
            if (done_at != expected_end * cycles) note($sformatf("done at cycle %0d", done_at));
            if (fail_at >= 0) note($sformatf("fail at cycle %0d", fail_at));
        end
        if (stray != 0) note($sformatf("%0d code changes inside a wait", stray));
        if (done !== !expected_fail || fail !== expected_fail) note("done and fail not held");
        last_lock = code;
    endtask

    task automatic end_case(input string name);
        cases++;
        if (errors != 0) failures++;
        $display("%s %s: expected%s | seen%s%s", (errors == 0) ? "PASS" : "FAIL", name,
                 expected_text(), seen_text(), notes);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic search_case(input string name, input int bits, input int target, input bit target_fail);
        begin_case(name, bits);
        release_and_check(name, target, target_fail);
        end_case(name);
    endtask

    // The pulse stands for the empty hold capacitor after power-up. It ends
    // long before the four samples of the first wait.
    task automatic startup_pulse_case();
        begin_case("no_start", 5);
        fork
            begin
                pulse = 1'b1;
                repeat (8) @(negedge clk);
                pulse = 1'b0;
            end
            release_and_check("r5_startup_pulse", 31, 1'b1);
        join
        end_case("r5_startup_pulse");
    endtask

    // Reset in the fifth wait, which is a trial below code 15, then a whole
    // new search from code 31 on the same model.
    task automatic reset_mid_search_case();
        int cycles;
        begin_case("lock_middle", 5);
        cycles = wait_cycles(wait_log2);
        predict(cycles, model_above);
        rst_n = 1'b1;
        repeat (4 * cycles + 10) @(posedge clk);
        #3;
        if (code !== 5'(expected[4]) || done !== 1'b0 || fail !== 1'b0)
            note($sformatf("code %0d in the fifth wait, expected %0d", code, expected[4]));
        rst_n = 1'b0;
        #1;
        if (code !== 5'd31 || done !== 1'b0 || fail !== 1'b0)
            note("reset did not set code 31 at once");
        repeat (3) @(negedge clk);
        release_and_check("reset_mid_search", 12, 1'b0);
        end_case("reset_mid_search");
    endtask

    // The longest search, driven by the testbench on a crystal that never
    // starts: the start-up window passes only in its fourth wait, the five
    // trials all pass, and every check fails until code 31, 4 + 5 + 32 = 41
    // waits in all.
    task automatic longest_search_case();
        int cycles;
        begin_case("no_start", 5);
        cycles = wait_cycles(wait_log2);
        expected.delete();
        repeat (4) expected.push_back(31);
        for (int bit_index = 4; bit_index >= 0; bit_index--) expected.push_back((1 << bit_index) - 1);
        for (int c = 0; c < 32; c++) expected.push_back(c);
        length        = cycles;
        expected_fail = 1'b0;
        expected_end  = expected.size();
        fork
            begin
                repeat (3 * cycles) @(negedge clk);
                pulse = 1'b1;
                repeat (6 * cycles) @(negedge clk);
                repeat (34 * cycles) begin
                    pulse = (code == 5'd31);
                    @(negedge clk);
                end
                pulse = 1'b0;
            end
            begin
                rst_n = 1'b1;
                observe(cycles);
            end
        join
        compare_search(31, 1'b0);
        end_case("longest_search");
    endtask

    // One LSB more threshold than r3_code_8 must move the lock by one code.
    task automatic one_code_apart_case();
        begin_case("r11_code_9", 5);
        release_and_check("r11_code_9", 9, 1'b0);
        if (last_lock !== r3_lock + 5'd1)
            note($sformatf("locks %0d and %0d are not one code apart", r3_lock, last_lock));
        end_case("r11_code_9");
    endtask

    task automatic run_cases();
        search_case("lock_low",         5,  5,  1'b0);
        search_case("lock_middle",      5,  12, 1'b0);
        search_case("lock_high",        5,  28, 1'b0);
        search_case("no_start",         5,  31, 1'b1);
        reset_mid_search_case();
        search_case("wait_shortest",    0,  10, 1'b0);
        search_case("wait_longest",     15, 11, 1'b0);
        search_case("r3_code_8",        5,  8,  1'b0);
        r3_lock = last_lock;
        search_case("r3_code_16",       5,  16, 1'b0);
        search_case("r3_code_17",       5,  17, 1'b0);
        startup_pulse_case();
        one_code_apart_case();
        search_case("check_raise",      5,  14, 1'b0);

        search_case("check_raise_fast", 0,  14, 1'b0);
        longest_search_case();
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------

    function automatic int unknown_bits();
        logic [6:0] outputs;
        int count;
        outputs = {cold_fail, cold_done, cold_code};
        count   = 0;
        for (int index = 0; index < 7; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        return count;
    endfunction

    // Even rounds hold above and wait_log2 unknown through reset, odd rounds
    // drive them at random, and the first round also starts with an unknown
    // clock. After release the inputs are random but known.
    task automatic reset_test();
        int seed;
        seed = 20240;
        #(PERIOD_NS / 4.0);
        for (int round = 0; round < COLD_ROUNDS; round++) begin
            cold_rst_n = 1'b0;
            #1;
            unknown_outputs += unknown_bits();
            for (int cycle = 0; cycle < COLD_RESET; cycle++) begin
                cold_above = (round % 2 == 0) ? 1'bx : 1'($random(seed));
                cold_wait  = (round % 2 == 0) ? 4'bxxxx : 4'($random(seed));
                #(PERIOD_NS / 2.0 - 1.0);
                cold_clk = 1'b1;
                #1;
                unknown_outputs += unknown_bits();
                #(PERIOD_NS / 2.0 - 1.0);
                cold_clk = 1'b0;
                #1;
            end
            cold_wait  = 4'($unsigned($random(seed)) % 5);
            cold_rst_n = 1'b1;
            for (int cycle = 0; cycle < COLD_RUN; cycle++) begin
                cold_above = 1'($random(seed));
                #(PERIOD_NS / 2.0 - 1.0);
                cold_clk = 1'b1;
                #1;
                unknown_outputs += unknown_bits();
                #(PERIOD_NS / 2.0 - 1.0);
                cold_clk = 1'b0;
                #1;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("cases=%s", directory)) $fatal(1, "diaxtal_logic_tb: +cases=DIR is missing");
        fork
            reset_test();
            run_cases();
        join
        $display("logic bench: %0d cases run", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
