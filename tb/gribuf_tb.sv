// Logic testbench: gribuf_ctrl around the real-number model gribuf_model

`timescale 1ns/1ps

module gribuf_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  CLOCKS       = 40;
    localparam int  NORMAL       = 9;
    localparam real POWER_UP     = 18000.0;
    localparam real SETTLED      = 5e-6;     // V, also the allowed drift while sample is high

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    wire        cmp;
    logic       rst, sel, rfsh, trim, cmp_clk, half, sample, ready;
    logic [5:0] code;
    real        drive = 0.0;
    real        out;

    gribuf_ctrl dut (.*);

    // A 1 ns model step keeps the run to a few seconds and is still a tenth of tau_reset_ns.
    gribuf_model #(.STEP_NS(1.0)) model (.rst, .sel, .trim, .cmp_clk, .half, .code, .drive, .out, .cmp);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // how far a move lies outside the span from zero to the given pedestal
    function automatic real outside(input real move, input real pedestal);
        real low = pedestal < 0.0 ? pedestal : 0.0;
        real high = pedestal > 0.0 ? pedestal : 0.0;
        return move < low ? low - move : move > high ? move - high : 0.0;
    endfunction

    // monitors over the whole run
    bit   watching = 1'b0;
    real  last_edge = 0.0;
    real  last_reset = -1.0;
    int   unknown_count = 0;
    int   overlap_count = 0;
    int   off_edge_count = 0;
    int   early_sample_count = 0;
    int   drift_count = 0;
    real  first_unknown = -1.0;
    real  first_overlap = -1.0;
    real  first_off_edge = -1.0;
    real  first_early_sample = -1.0;
    real  first_drift = -1.0;
    real  worst_drift = 0.0;
    real  ready_time = -1.0;

    wire [13:0] outputs = {rst, sel, rfsh, trim, cmp_clk, half, sample, ready, code};

    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(posedge ready) ready_time = $realtime;

    always @(outputs) if (watching) begin
        if ($isunknown(outputs)) begin
            if (unknown_count == 0) first_unknown = $realtime;
            unknown_count++;
        end
        if ($realtime != last_edge && $realtime != last_reset) begin
            if (off_edge_count == 0) first_off_edge = $realtime;
            off_edge_count++;
        end
        if (trim && (rst || sel)) begin
            if (overlap_count == 0) first_overlap = $realtime;
            overlap_count++;
        end
    end

    // Held output while sample is high. S_sel opens as sample rises, so out may settle by the hold
    // pedestal of its level, and it must not move otherwise: it stays between the level it had and
    // that level plus the pedestal, to within SETTLED.
    always @(posedge sample) begin
        real level, pedestal, drift;
        if (ready !== 1'b1) begin
            if (early_sample_count == 0) first_early_sample = $realtime;
            early_sample_count++;
        end
        level = out;
        pedestal = model.pedestal_sel(level);
        drift = 0.0;
        forever begin
            #0.5;
            if (sample !== 1'b1)
                break;
            if (outside(out - level, pedestal) > drift) drift = outside(out - level, pedestal);
        end
        if (drift > worst_drift) worst_drift = drift;
        if (drift > SETTLED) begin
            if (drift_count == 0) first_drift = $realtime;
            drift_count++;
        end
    end

    // expected control outputs {rst, sel, rfsh, trim, cmp_clk, half, sample, ready}
    localparam logic [7:0] RESET_STATE = 8'b1100_0000;

    function automatic logic [7:0] expected(input int period, input int phase);
        logic resetting, transfer;
        resetting = phase <= 6;
        transfer  = phase >= 7 && phase <= 36;
        if (period <= 1)
            return 8'b1110_0000;
        if (period <= 7)
            return {resetting, resetting, phase == 5, phase >= 8 && phase <= 36,
                    phase == 37, 1'b1, 1'b0, 1'b0};
        return {resetting, resetting || transfer, phase == 5, 1'b0, 1'b0, 1'b0,
                period >= NORMAL && phase >= 37, period >= NORMAL};
    endfunction

    // Reference search, one code per clock. The model's comparator goes high once the code the OTA
    // sees, less the half step, is above goal = 32 - (offset_mv - cmp_offset_mv / trim_gain) / lsb_mv.
    function automatic logic [5:0] expected_code(input int period, input int phase, input real goal);
        logic [5:0] value = 6'b100000;
        for (int step = 2; step <= 7 && step <= period; step++) begin
            logic [5:0] bit_mask = 6'b100000 >> (step - 2);
            value |= bit_mask;
            if (step == period && phase < 38)
                break;
            if ($itor(value) - 0.5 > goal)
                value &= ~bit_mask;
        end
        return value;
    endfunction

    // The comparator's own offset, at the OTA's input
    function automatic real comparator_share();
        return 1e-3 * model.cmp_offset_mv / model.trim_gain;
    endfunction

    // Held level of a bus step after the trim. The residual is the comparator's share and at most
    // half a code step once the search has rounded, and the static error is -(Ci/Cf) step / (1 + loop),
    // loop = A / (1 + Ci/Cf + Cs/Cf), which we bound at the lowest gain point of the model's own table.
    function automatic real held_tolerance(input real step);
        real gain_low = model.gain[0];
        for (int index = 1; index < model.points; index++)
            if (model.gain[index] < gain_low) gain_low = model.gain[index];
        return 0.5e-3 * model.lsb_mv
             + magnitude(model.ratio * step) * (1.0 + model.ratio + model.node_ratio) / gain_low
             + SETTLED;
    endfunction

    function automatic real held_expected(input real step);
        return model.vref + comparator_share() - step + model.pedestal_rst
             + model.pedestal_sel_dark + (model.pedestal_sel_full - model.pedestal_sel_dark) * (-step) / 2.0;
    endfunction

    string names[9] = '{"rst", "sel", "rfsh", "trim", "cmp_clk", "half", "sample", "ready", "code"};
    string pixel_names[4] = '{"full-scale", "half-scale", "20 mV", "dark"};
    real   pixel_steps[4] = '{-2.0, -1.0, -0.02, 0.0};

    task automatic check_reset_state(input string when);
        check(outputs === {RESET_STATE, 6'b100000},
              $sformatf("outputs %b, not the reset state, %s", outputs, when));
    endtask

    // One power-up with the model's offset at goal codes from mid-scale, optionally cut short by a
    // reset at abort_period and abort_phase. Pixels are read in the periods after ready.
    task automatic power_up(input real goal, input bit pixels = 1'b0, input int abort_period = -1,
                            input int abort_phase = 0, input real release_delay = 12.0);
        int   periods = pixels ? NORMAL + 4 : NORMAL + 2;
        real  release_time;
        real  start_time;
        int   first_bad[NORMAL + 4][9];
        int   bad_count[NORMAL + 4][9];
        int   decision_errors = 0;
        int   first_decision = -1;
        real  step = 0.0;
        logic [7:0] control;
        logic [5:0] reference;
        logic       decision;

        // asynchronous assert, away from the clock edge
        @(negedge clk);
        #5 rst_n = 1'b0;
        #1 check_reset_state("1 ns after rst_n fell");
        watching = 1'b1;
        drive = 0.0;
        model.offset_mv = (32.0 - goal) * model.lsb_mv + 1e3 * comparator_share();

        repeat (5) begin
            @(negedge clk);
            check_reset_state("while rst_n is low");
        end

        // release, then the synchroniser takes two edges and the sequencer starts on the third
        #(release_delay) rst_n = 1'b1;
        release_time = $realtime;
        repeat (2) begin
            @(posedge clk);
            #1 check_reset_state("during the release synchroniser");
        end
        @(posedge clk);
        start_time = $realtime;

        for (int period = 0; period < NORMAL + 4; period++)
            for (int signal = 0; signal < 9; signal++) begin
                bad_count[period][signal] = 0;
                first_bad[period][signal] = -1;
            end

        for (int period = 0; period < periods; period++) begin
            for (int phase = 0; phase < CLOCKS; phase++) begin
                if (period > 0 || phase > 0)
                    @(posedge clk);

                // pixel bus, 10 ns into the transfer phase and back in the hold
                if (pixels && period >= NORMAL && (phase == 7 || phase == 38)) begin
                    #10;
                    if (phase == 7) begin
                        step = pixel_steps[period - NORMAL];
                        check(ready === 1'b1 && rst === 1'b0 && sel === 1'b1,
                              $sformatf("bus edge with ready %b rst %b sel %b", ready, rst, sel));
                        drive = step;
                    end else begin
                        check(sample === 1'b1 && sel === 1'b0,
                              $sformatf("bus return with sample %b sel %b", sample, sel));
                        drive = 0.0;
                    end
                end

                @(negedge clk);
                control   = expected(period, phase);
                reference = expected_code(period, phase, goal);
                for (int signal = 0; signal < 8; signal++)
                    if (outputs[13 - signal] !== control[7 - signal]) begin
                        if (bad_count[period][signal] == 0) first_bad[period][signal] = phase;
                        bad_count[period][signal]++;
                    end
                if (code !== reference) begin
                    if (bad_count[period][8] == 0) first_bad[period][8] = phase;
                    bad_count[period][8]++;
                end

                // the model's comparator, just after cmp_clk rose
                if (period >= 2 && period <= 7 && phase == 37) begin
                    decision = $itor(reference) - 0.5 > goal;
                    if (cmp !== decision) begin
                        if (decision_errors == 0) first_decision = period;
                        decision_errors++;
                    end
                end

                // held output, well inside the hold
                if (pixels && period >= NORMAL && phase == 39)
                    check(magnitude(out - held_expected(step)) <= held_tolerance(step),
                          $sformatf("goal %0.2f, code %0d, %s pixel held at %0.6f V, want %0.6f V within %0.3f mV",
                                    goal, code, pixel_names[period - NORMAL], out, held_expected(step),
                                    1e3 * held_tolerance(step)));

                // the bus goes dark with the reset, as ready falls
                if (period == abort_period && phase == abort_phase) begin
                    #5 rst_n = 1'b0;
                    drive = 0.0;
                    #1 check_reset_state($sformatf("1 ns after reset in period %0d clock %0d",
                                                   period, phase));
                    periods = period + 1;
                    break;
                end
            end
        end

        for (int period = 0; period < periods; period++)
            for (int signal = 0; signal < 9; signal++)
                check(bad_count[period][signal] == 0,
                      $sformatf("goal %0.2f, %s wrong in %0d clocks of period %0d, first at clock %0d",
                                goal, names[signal], bad_count[period][signal], period,
                                first_bad[period][signal]));
        check(decision_errors == 0,
              $sformatf("goal %0.2f, the model's comparator decided wrong in %0d trim periods, first in period %0d",
                        goal, decision_errors, first_decision));
        if (abort_period >= 0)
            return;

        check(ready_time - start_time > POWER_UP - 0.001 && ready_time - start_time < POWER_UP + 0.001,
              $sformatf("ready rose %0.1f ns after the sequencer started, not 18 us", ready_time - start_time));
        check(start_time - release_time > 2 * CLOCK_PERIOD && start_time - release_time < 3 * CLOCK_PERIOD,
              $sformatf("sequencer started %0.1f ns after release", start_time - release_time));

        // final code within half a step, or at the end of the range
        if (goal < 0.0)
            check(code === 6'd0, $sformatf("goal %0.2f below range ended at code %0d", goal, code));
        else if (goal > 63.0)
            check(code === 6'd63, $sformatf("goal %0.2f above range ended at code %0d", goal, code));
        else
            check(!$isunknown(code) && magnitude($itor(code) - goal) <= 0.5,
                  $sformatf("goal %0.2f ended at code %0d", goal, code));
    endtask

    // Goals in codes from zero, each 0.05 or 0.95 of a step past a code, on both sides of mid-scale
    real goals[$] = '{0.05, 0.95, 5.05, 12.95, 20.05, 31.05, 31.95, 32.05, 32.95,
                      40.95, 47.05, 55.95, 62.05, 62.95};

    initial begin
        foreach (goals[index])
            power_up(goals[index], 1'b1);

        // beyond either end of the range
        power_up(-4.0);
        power_up(70.0);

        // release a nanosecond before a clock edge
        power_up(27.95, 1'b0, -1, 0, 24.0);

        // reset in the middle of a search and right at a decision, then a full search
        power_up(20.05, 1'b0, 4, 20);
        power_up(44.95);
        power_up(9.95, 1'b0, 7, 38);
        power_up(9.95);

        // reset in normal operation, in the middle of a pixel
        power_up(36.05, 1'b1, 10, 20);
        power_up(26.95, 1'b1);

        check(unknown_count == 0,
              $sformatf("outputs unknown %0d times after reset, first at %0.1f ns", unknown_count, first_unknown));
        check(off_edge_count == 0,
              $sformatf("outputs changed %0d times away from a clock edge or reset, first at %0.1f ns",
                        off_edge_count, first_off_edge));
        check(overlap_count == 0,
              $sformatf("trim high with rst or sel %0d times, first at %0.1f ns", overlap_count, first_overlap));
        check(early_sample_count == 0,
              $sformatf("sample rose %0d times before ready, first at %0.1f ns",
                        early_sample_count, first_early_sample));
        check(drift_count == 0,
              $sformatf("out moved up to %0.1f uV beyond its hold pedestal while sample was high, in %0d holds, %s %0.1f ns",
                        1e6 * worst_drift, drift_count, "first ending at", first_drift));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
