// ----------------------------------------------------------------------------
// calibration_model.sv    Calibrator around the oscillator model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibration_model;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       above;
    logic [3:0] wait_log2;
    logic [4:0] code;
    logic       done;
    logic       fail;

    real        clock_hz;
    real        reset_s;
    real        limit_s;
    real        wait_s;
    real        t_done;
    int         wait_bits;
    string      path;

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
        .above  (above)
    );

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("model=%s", path)) $fatal(1, "calibration_model: +model=FILE is missing");
        if (!$value$plusargs("clock_hz=%f", clock_hz)) $fatal(1, "calibration_model: +clock_hz is missing");
        if (!$value$plusargs("wait_log2=%d", wait_bits)) $fatal(1, "calibration_model: +wait_log2 is missing");
        if (!$value$plusargs("reset_s=%f", reset_s)) $fatal(1, "calibration_model: +reset_s is missing");
        if (!$value$plusargs("limit_s=%f", limit_s)) $fatal(1, "calibration_model: +limit_s is missing");
        wait_log2 = wait_bits[3:0];
        wait_s    = (2.0 ** wait_bits) / clock_hz;
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #1;
        forever #(0.5e9 / clock_hz) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Power-up, reset and record
    // ------------------------------------------------------------------------

    // The supply comes up at time zero and the reset is released later, as
    // in the transistor bench.
    initial begin
        enable = 1'b0;
        rst_n  = 1'b0;
        #1;
        enable = 1'b1;
        #(reset_s * 1.0e9);
        rst_n = 1'b1;
    end

    always @(code) $display("model: t = %.6g s code = %0d amplitude = %.4f", $realtime * 1.0e-9, code, model.amplitude);

    initial begin
        #2;
        fork
            begin
                wait (done || fail);
                t_done = $realtime * 1.0e-9;
                #(wait_s * 1.0e9);
            end
            begin
                #(limit_s * 1.0e9);
                $display("model: no result within %.6g s", limit_s);
                $fatal(1, "calibration_model: time limit");
            end
        join_any
        $display("done = %0d", done && !fail);
        $display("fail = %0d", fail);
        $display("code = %0d", code);
        $display("vpp = %.6f", model.amplitude);
        $display("t_done_s = %.6g", t_done);
        $finish;
    end

endmodule
