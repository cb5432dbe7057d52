// ----------------------------------------------------------------------------
// diaxtal_model.sv    Real-number envelope model of the oscillator
// ----------------------------------------------------------------------------

// The model follows the crystal's envelope and the comparator, so that the
// calibrator's logic can run against it in Icarus. Its parameters come from
// block simulations at one corner and are read from a text file by load().
//
// | Name      | Unit  | Meaning                                                   | Source                          |
// |-----------|-------|-----------------------------------------------------------|---------------------------------|
// | enable    |       | supply up, in                                             |                                 |
// | code      |       | DAC code, in                                              | calibrator                      |
// | above     |       | comparator output, out                                    | trip and lag below              |
// | amplitude | V     | XT peak to peak                                           | envelope equation               |
// | sensed    | V     | amplitude seen by the detector                            | lag equation                    |
// | current   | A     | I(code), DAC current into the amplifier's node            | .op, DAC into the amplifier     |
// | rn        | ohm   | Rn(I, A) = -Re(V1/I1), negative resistance at the pins    | sine current between the pins   |
//
// | Equation                                         | Source                                        |
// |--------------------------------------------------|-----------------------------------------------|
// | dA/dt = A (Rn(I(code), A) - rk) / (2 Lk)          | series RLC with a negative resistance         |
// | Rn(I, A): linear in A on each curve, then in I   | curves at a few codes, interpolated           |
// | d(sensed)/dt = (A - sensed) / lag                 | detector as one pole, lag from a step of A    |
// | above rises at sensed > trip_rise, falls at sensed < trip_fall | trips from ramps at two slopes |

`timescale 1ns / 1ps

module diaxtal_model #(
    parameter int CURVES = 8,
    parameter int POINTS = 96
) (
    input  logic       enable,
    input  logic [4:0] code,
    output logic       above
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real lk;
    real rk;
    real start_vpp;
    real trip_rise;
    real trip_fall;
    real lag;
    real dac_current [0:31];
    real curve_current [0:CURVES-1];
    real curve_vpp [0:CURVES-1][0:POINTS-1];
    real curve_rn [0:CURVES-1][0:POINTS-1];
    int  curve_points [0:CURVES-1];
    int  curves;
    bit  loaded;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real amplitude;
    real sensed;
    real current;
    real rn;
    real step_s;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    // Each entry is a keyword and its numbers: lk, rk, start, trip_rise,
    // trip_fall and lag with one value each, "dac" with 32 currents, and
    // "curve" with a current, a point count and that many (vpp, rn) pairs.
    // A line that starts with "#" is a comment.
    task automatic load(input string path);
        int           fd;
        int           count;
        int           points;
        reg [8*16-1:0] word;
        reg [8*256-1:0] rest;
        int           seen;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        curves = 0;
        seen   = 0;
        while (!$feof(fd)) begin
            word  = "";
            count = $fscanf(fd, "%s", word);
            if (count != 1) begin
                if (!$feof(fd)) $fatal(1, "model: unreadable entry in %s", path);
            end else if (is_comment(word)) begin
                void'($fgets(rest, fd));
            end else if (word == "lk") begin
                lk = number(fd, "lk");
                seen |= 1;
            end else if (word == "rk") begin
                rk = number(fd, "rk");
                seen |= 2;
            end else if (word == "start") begin
                start_vpp = number(fd, "start");
                seen |= 4;
            end else if (word == "trip_rise") begin
                trip_rise = number(fd, "trip_rise");
                seen |= 8;
            end else if (word == "trip_fall") begin
                trip_fall = number(fd, "trip_fall");
                seen |= 16;
            end else if (word == "lag") begin
                lag = number(fd, "lag");
                seen |= 32;
            end else if (word == "dac") begin
                for (int c = 0; c < 32; c++) dac_current[c] = number(fd, "dac");
                seen |= 64;
            end else if (word == "curve") begin
                if (curves == CURVES) $fatal(1, "model: more than %0d curves", CURVES);
                curve_current[curves] = number(fd, "curve current");
                if ($fscanf(fd, "%d", points) != 1 || points < 2 || points > POINTS)
                    $fatal(1, "model: curve %0d has a bad point count", curves);
                curve_points[curves] = points;
                for (int p = 0; p < points; p++) begin
                    curve_vpp[curves][p] = number(fd, "curve vpp");
                    curve_rn[curves][p] = number(fd, "curve rn");
                    if (p > 0 && curve_vpp[curves][p] <= curve_vpp[curves][p-1])
                        $fatal(1, "model: curve %0d amplitudes do not rise", curves);
                end
                if (curves > 0 && curve_current[curves] <= curve_current[curves-1])
                    $fatal(1, "model: curve currents do not rise");
                curves++;
            end else begin
                $fatal(1, "model: unknown entry %0s in %s", word, path);
            end
        end
        $fclose(fd);

        if (seen != 127 || curves < 2) $fatal(1, "model: %s lacks entries (mask %0d, %0d curves)", path, seen, curves);
        if (!(lk > 0.0 && rk > 0.0 && lag > 0.0 && start_vpp > 0.0 && trip_fall <= trip_rise))
            $fatal(1, "model: parameters out of range in %s", path);

        // Eight steps per envelope time constant at the fastest growth or
        // decay that the curves allow.
        step_s = 2.0 * lk / (rk + max_rn()) / 8.0;
        loaded = 1'b1;
    endtask

    function bit is_comment(input reg [8*16-1:0] word);
        for (int b = 15; b >= 0; b--) begin
            if (word[8*b +: 8] != 8'h00) return word[8*b +: 8] == "#";
        end
        return 1'b0;
    endfunction

    // Icarus 13 crashes when a task's output argument is an array element
    // indexed by an automatic variable, so numbers are returned instead.
    function automatic real number(input int fd, input string what);
        real value;
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: missing number for %s", what);
        return value;
    endfunction

    function automatic real max_rn();
        real top;
        top = 0.0;
        for (int k = 0; k < curves; k++)
            for (int p = 0; p < curve_points[k]; p++)
                if (curve_rn[k][p] > top) top = curve_rn[k][p];
        return top;
    endfunction

    // ------------------------------------------------------------------------
    // Negative resistance
    // ------------------------------------------------------------------------

    // Below the smallest amplitude of a curve Rn is the small-signal value.
    // Above the largest it is extended along the last two points.
    function automatic real curve_at(input int k, input real vpp);
        int p;
        if (vpp <= curve_vpp[k][0]) return curve_rn[k][0];
        p = 1;
        while (p < curve_points[k] - 1 && curve_vpp[k][p] < vpp) p++;
        return curve_rn[k][p-1] + (curve_rn[k][p] - curve_rn[k][p-1])
               * (vpp - curve_vpp[k][p-1]) / (curve_vpp[k][p] - curve_vpp[k][p-1]);
    endfunction

    // Between two curves Rn is linear in the DAC current, and outside them
    // it is extended along the nearest two.
    function automatic real rn_at(input real dac, input real vpp);
        int k;
        k = 1;
        while (k < curves - 1 && curve_current[k] < dac) k++;
        return curve_at(k-1, vpp) + (curve_at(k, vpp) - curve_at(k-1, vpp))
               * (dac - curve_current[k-1]) / (curve_current[k] - curve_current[k-1]);
    endfunction

    // ------------------------------------------------------------------------
    // Envelope, detector and comparator
    // ------------------------------------------------------------------------

    initial begin
        string path;
        loaded    = 1'b0;
        amplitude = 0.0;
        sensed    = 0.0;
        above     = 1'b0;
        if ($value$plusargs("model=%s", path)) load(path);
    end

    always begin
        real growth;
        if (!loaded) begin
            #1;
        end else begin
            #(step_s * 1.0e9);
            if (!enable) begin
                amplitude = 0.0;
                sensed    = 0.0;
                above     = 1'b0;
            end else begin
                if (amplitude == 0.0) amplitude = start_vpp;
                current   = dac_current[code];
                rn        = rn_at(current, amplitude);
                growth    = (rn - rk) / (2.0 * lk);
                amplitude = amplitude * $exp(growth * step_s);
                sensed    = sensed + (amplitude - sensed) * (1.0 - $exp(-step_s / lag));
                if (!above && sensed > trip_rise) above = 1'b1;
                else if (above && sensed < trip_fall) above = 1'b0;
            end
        end
    end

endmodule
