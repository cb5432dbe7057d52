// ----------------------------------------------------------------------------
// diaxtal_calibrator.sv    Successive-approximation amplitude calibration
// ----------------------------------------------------------------------------

module diaxtal_calibrator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above,
    input  logic [3:0] wait_log2,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    typedef enum logic [2:0] {
        STARTUP,
        TRIAL,
        RECOVER,
        CHECK,
        LOCKED,
        FAILED
    } state_t;

    state_t      state;
    logic        above_meta;
    logic        above_sync;
    logic [2:0]  history;
    logic [15:0] wait_count;
    logic [1:0]  attempt;
    logic [2:0]  bit_index;

    logic [3:0]  wait_shift;
    logic [15:0] wait_last;
    logic        wait_end;
    logic        wait_pass;
    logic [4:0]  trial_mask;
    logic [4:0]  next_mask;

    // ------------------------------------------------------------------------
    // Comparator synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            above_meta <= 1'b0;
            above_sync <= 1'b0;
            history    <= 3'b000;
        end else begin
            above_meta <= above;
            above_sync <= above_meta;
            history    <= {history[1:0], above_sync};
        end
    end

    // ------------------------------------------------------------------------
    // Wait timer
    // ------------------------------------------------------------------------

    // Waits shorter than eight cycles are stretched to eight. A pass needs
    // four synchronised samples, and the synchroniser is two cycles deep, so
    // in a shorter wait some samples would still show the code before.
    always_comb begin
        wait_shift = (wait_log2 < 4'd3) ? 4'd3 : wait_log2;
        wait_last  = (16'd1 << wait_shift) - 16'd1;
        wait_end   = (wait_count >= wait_last);
        wait_pass  = above_sync & (&history);
        trial_mask = 5'd1 << bit_index;
        next_mask  = 5'd1 << (bit_index - 3'd1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= 16'd0;
        end else if (state == LOCKED || state == FAILED || wait_end) begin
            wait_count <= 16'd0;
        end else begin
            wait_count <= wait_count + 16'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= STARTUP;
            code      <= 5'd31;
            done      <= 1'b0;
            fail      <= 1'b0;
            attempt   <= 2'd0;
            bit_index <= 3'd4;
        end else if (wait_end) begin
            case (state)
                STARTUP: begin
                    if (wait_pass) begin
                        state     <= TRIAL;
                        bit_index <= 3'd4;
                        code      <= 5'b01111;
                    end else if (attempt == 2'd3) begin
                        state <= FAILED;
                        fail  <= 1'b1;
                    end else begin
                        attempt <= attempt + 2'd1;
                    end
                end

                TRIAL: begin
                    if (!wait_pass) begin
                        state <= RECOVER;
                        code  <= code | trial_mask;
                    end else if (bit_index == 3'd0) begin
                        state <= CHECK;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        code      <= code & ~next_mask;
                    end
                end

                RECOVER: begin
                    if (bit_index == 3'd0) begin
                        state <= CHECK;
                    end else begin
                        state     <= TRIAL;
                        bit_index <= bit_index - 3'd1;
                        code      <= code & ~next_mask;
                    end
                end

                CHECK: begin
                    if (wait_pass) begin
                        state <= LOCKED;
                        done  <= 1'b1;
                    end else if (code == 5'd31) begin
                        state <= FAILED;
                        fail  <= 1'b1;
                    end else begin
                        code <= code + 5'd1;
                    end
                end

                default: begin
                end
            endcase
        end
    end

endmodule
