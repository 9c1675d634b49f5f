// Real-number model of the gribuf output buffer, driven by the sequencer's outputs.
// Reset brings out to vref plus the residual offset, and the opening of S_rst adds its pedestal.
// The integrator then moves out by -(Ci/Cf) times the step on the pixel capacitor's far plate,
// less the static error of the OTA's finite gain at that output level, slewing each way and then
// settling with the closed-loop time constant. The opening of S_sel adds the hold pedestal.
// During trim the OTA runs open loop on its residual offset and the comparator reads the sign.

`timescale 1ns/1ps

module gribuf_model #(
    parameter real STEP_NS = 0.25
) (
    input  logic       rst,
    input  logic       sel,
    input  logic       trim,
    input  logic       cmp_clk,
    input  logic       half,
    input  logic [5:0] code,
    input  var real    drive,
    output real        out,
    output logic       cmp
);

    localparam int MAX_POINTS = 64;

    // The defaults are the fit at tt (gribuf_model_defaults.svh, written by make model-defaults).
    // A fitted parameter file, named by +gribuf_params=FILE, replaces them.
    real vref;
    real vdd;
    real ratio;              // Ci/Cf
    real node_ratio;         // summing node's own capacitance over Cf
    real offset_mv;          // input-referred, at the mid code with the half step off
    real pedestal_rst;       // V on out as S_rst opens
    real pedestal_sel_dark;  // V on out as S_sel opens, at vref
    real pedestal_sel_full;  // V on out as S_sel opens, at vref + 2 V
    real slew_up;            // V/us
    real slew_down;          // V/us
    real tau_ns;             // closed-loop time constant while integrating
    real tau_reset_ns;       // at unity feedback
    real lsb_mv;             // trim DAC step, input-referred
    real trim_gain;          // out over the input at a trim decision
    real cmp_offset_mv;      // comparator, at its own input

    // OTA gain over the output range, each point the chord from the level after reset
    int  points;
    real gain_level [MAX_POINTS];
    real gain       [MAX_POINTS];

    initial begin
        string file;
`include "gribuf_model_defaults.svh"
        if (points < 2 || points > MAX_POINTS)
            $fatal(1, "gribuf_model: %0d default gain points", points);
        if ($value$plusargs("gribuf_params=%s", file))
            load(file);
    end

    // parameter file

    task automatic load(input string file);
        int    handle, count;
        string name;
        real   first, second;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "gribuf_model: cannot open %s", file);
        points = 0;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s", name);
            if (count != 1)
                break;
            if (name == "gain") begin
                count = $fscanf(handle, "%f %f", first, second);
                if (count != 2 || points == MAX_POINTS || second <= 0.0)
                    $fatal(1, "gribuf_model: bad gain point in %s", file);
                gain_level[points] = first;
                gain[points] = second;
                points++;
                continue;
            end
            count = $fscanf(handle, "%f", first);
            if (count != 1)
                $fatal(1, "gribuf_model: no value for %s in %s", name, file);
            if      (name == "vref")              vref = first;
            else if (name == "vdd")               vdd = first;
            else if (name == "ratio")             ratio = first;
            else if (name == "node_ratio")        node_ratio = first;
            else if (name == "offset_mv")         offset_mv = first;
            else if (name == "pedestal_rst")      pedestal_rst = first;
            else if (name == "pedestal_sel_dark") pedestal_sel_dark = first;
            else if (name == "pedestal_sel_full") pedestal_sel_full = first;
            else if (name == "slew_up")           slew_up = first;
            else if (name == "slew_down")         slew_down = first;
            else if (name == "tau_ns")            tau_ns = first;
            else if (name == "tau_reset_ns")      tau_reset_ns = first;
            else if (name == "lsb_mv")            lsb_mv = first;
            else if (name == "trim_gain")         trim_gain = first;
            else if (name == "cmp_offset_mv")     cmp_offset_mv = first;
            else $fatal(1, "gribuf_model: unknown parameter %s in %s", name, file);
        end
        $fclose(handle);
        if (points < 2)
            $fatal(1, "gribuf_model: fewer than two gain points in %s", file);
        for (int index = 1; index < points; index++)
            if (gain_level[index] <= gain_level[index - 1])
                $fatal(1, "gribuf_model: gain levels in %s do not rise", file);
    endtask

    // equations

    function automatic real gain_at(input real level);
        real share;
        if (level <= gain_level[0])
            return gain[0];
        for (int index = 1; index < points; index++)
            if (level <= gain_level[index]) begin
                share = (level - gain_level[index - 1]) / (gain_level[index] - gain_level[index - 1]);
                return gain[index - 1] + share * (gain[index] - gain[index - 1]);
            end
        return gain[points - 1];
    endfunction

    // Input-referred residual offset (V) at this code. It raises out both at unity feedback and
    // in trim, and it grows with the code, so that the search clears a bit when out ends above vref.
    function automatic real residual(input logic [5:0] value, input logic half_on);
        return 1e-3 * (offset_mv + ($itor(value) - 0.5 * half_on - 32.0) * lsb_mv);
    endfunction

    // Charge balance on the summing node, whose error is -dout/A, solved for dout by bisection
    // because A may change steeply with the level:
    // dout * (1 + (1 + Ci/Cf + Cs/Cf) / A(out)) = -(Ci/Cf) * ddrive
    function automatic real transfer(input real start, input real step);
        real ideal, low, high, moved, balance;
        ideal = -ratio * step;
        low = 0.0;
        high = ideal;
        for (int pass = 0; pass < 48; pass++) begin
            moved = 0.5 * (low + high);
            balance = moved * (1.0 + (1.0 + ratio + node_ratio) / gain_at(start + moved)) - ideal;
            if ((balance > 0.0) == (ideal > 0.0))
                high = moved;
            else
                low = moved;
        end
        return start + 0.5 * (low + high);
    endfunction

    function automatic real pedestal_sel(input real level);
        return pedestal_sel_dark + (pedestal_sel_full - pedestal_sel_dark) * (level - vref) / 2.0;
    endfunction

    // state

    typedef enum {RESET, INTEGRATE, HOLD, TRIM} mode_t;

    mode_t mode = RESET;
    real   target = 0.0;
    real   start = 0.0;
    real   drive_released = 0.0;
    real   drive_seen = 0.0;

    initial out = 0.0;

    always @(posedge cmp_clk)
        cmp <= out > vref + 1e-3 * cmp_offset_mv;

    always #(STEP_NS) begin
        real tau, error, rate, move;

        if (rst) begin
            mode = RESET;
            target = vref + residual(code, half);
        end else if (trim) begin
            mode = TRIM;
            target = vref + trim_gain * residual(code, half);
        end else if (sel) begin
            // S_rst has just opened and left Ci charged at the drive's level, so the pixel is the
            // step after it. This is done here rather than on rst's edge, which can come after
            // this block in the same time step.
            if (mode != INTEGRATE) begin
                drive_released = drive;
                start = vref + residual(code, half) + pedestal_rst;
            end
            if (mode != INTEGRATE || drive != drive_seen)
                target = transfer(start, drive - drive_released);
            drive_seen = drive;
            mode = INTEGRATE;
        end else if (mode == INTEGRATE) begin
            mode = HOLD;
            target = target + pedestal_sel(target);
        end

        if (target > vdd) target = vdd;
        if (target < 0.0) target = 0.0;

        // slew-limited first-order settling
        tau = mode == RESET ? tau_reset_ns : tau_ns;
        error = target - out;
        rate = error / tau;
        if (rate > 1e-3 * slew_up) rate = 1e-3 * slew_up;
        if (rate < -1e-3 * slew_down) rate = -1e-3 * slew_down;
        move = rate * STEP_NS;
        out = move * move < error * error ? out + move : target;
    end

endmodule
