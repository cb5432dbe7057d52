// ----------------------------------------------------------------------------
// diaxtal_calibrator_cosim.sv    Calibrator with packed ports for d_cosim
// ----------------------------------------------------------------------------

// Every port is packed into one input and one output vector, because
// vlnggen numbers the d_cosim pins in the order Verilator lists the ports.
// Pin 0 of each d_cosim vector is the most significant bit.
//
//   digital_in  = {wait_log2[3:0], above, rst_n, clk}
//   digital_out = {fail, done, code[4:0]}

module diaxtal_calibrator_cosim (
    input  logic [6:0] digital_in,
    output logic [6:0] digital_out
);

    logic [4:0] code;
    logic       done;
    logic       fail;

    diaxtal_calibrator calibrator (
        .clk       (digital_in[0]),
        .rst_n     (digital_in[1]),
        .above     (digital_in[2]),
        .wait_log2 (digital_in[6:3]),
        .code      (code),
        .done      (done),
        .fail      (fail)
    );

    assign digital_out = {fail, done, code};

    // ------------------------------------------------------------------------
    // Progress report
    // ------------------------------------------------------------------------

    // One line on the simulator's output each time the outputs change, so a
    // long transient shows every trial as it is decided.
    logic [31:0] cycle;
    logic [6:0]  reported;

    always_ff @(posedge digital_in[0]) begin
        cycle <= cycle + 1;
        if (!digital_in[1]) begin
            cycle    <= '0;
            reported <= '1;
        end else if (digital_out != reported) begin
            $display("calibrator: cycle %0d code %0d done %0d fail %0d", cycle, code, done, fail);
            reported <= digital_out;
        end
    end

endmodule
