// Testbench for gribuf_ctrl, with an ideal offset model in place of the comparator

`timescale 1ns/1ps

module gribuf_ctrl_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam int  CLOCKS       = 40;
    localparam int  PERIODS      = 11;
    localparam real POWER_UP     = 18000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       rst, sel, rfsh, trim, cmp_clk, half, sample, ready;
    logic [5:0] code;

    gribuf_ctrl dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // comparator: output above vref when the code the OTA sees exceeds the offset
    real target = 0.0;

    always @(posedge cmp_clk)
        cmp <= $itor(code) - 0.5 * half > target;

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

    // monitors over the whole run
    bit   watching = 1'b0;
    real  last_edge = 0.0;
    real  last_reset = -1.0;
    int   unknown_count = 0;
    int   overlap_count = 0;
    int   off_edge_count = 0;
    real  first_unknown = -1.0;
    real  first_overlap = -1.0;
    real  first_off_edge = -1.0;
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
                period >= 9 && phase >= 37, period >= 9};
    endfunction

    // reference search, one code per clock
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

    string names[9] = '{"rst", "sel", "rfsh", "trim", "cmp_clk", "half", "sample", "ready", "code"};

    task automatic check_reset_state(input string when);
        check(outputs === {RESET_STATE, 6'b100000},
              $sformatf("outputs %b, not the reset state, %s", outputs, when));
    endtask

    // one power-up, optionally cut short by a reset at abort_period and abort_phase
    task automatic run_search(input real goal, input int abort_period = -1,
                              input int abort_phase = 0);
        real release_time;
        real start_time;
        int  first_bad[PERIODS][9];
        int  bad_count[PERIODS][9];
        logic [7:0]  control;
        logic [5:0]  reference;

        // asynchronous assert, away from the clock edge
        @(negedge clk);
        #5 rst_n = 1'b0;
        #1 check_reset_state("1 ns after rst_n fell");
        watching = 1'b1;
        target = goal;
        cmp = 1'b0;

        repeat (5) begin
            @(negedge clk);
            check_reset_state("while rst_n is low");
        end

        // release, then the synchroniser takes two edges and the sequencer starts on the third
        #12 rst_n = 1'b1;
        release_time = $realtime;
        repeat (2) begin
            @(posedge clk);
            #1 check_reset_state("during the release synchroniser");
        end
        @(posedge clk);
        start_time = $realtime;

        for (int period = 0; period < PERIODS; period++)
            for (int signal = 0; signal < 9; signal++) begin
                bad_count[period][signal] = 0;
                first_bad[period][signal] = -1;
            end

        for (int period = 0; period < PERIODS; period++) begin
            for (int phase = 0; phase < CLOCKS; phase++) begin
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

                if (period == abort_period && phase == abort_phase) begin
                    #5 rst_n = 1'b0;
                    #1 check_reset_state($sformatf("1 ns after reset in period %0d clock %0d",
                                                   period, phase));
                    for (int done = 0; done <= period; done++)
                        for (int signal = 0; signal < 9; signal++)
                            check(bad_count[done][signal] == 0,
                                  $sformatf("target %0.2f, %s wrong in %0d clocks of period %0d, first at clock %0d",
                                            goal, names[signal], bad_count[done][signal], done,
                                            first_bad[done][signal]));
                    return;
                end
            end
        end

        for (int period = 0; period < PERIODS; period++)
            for (int signal = 0; signal < 9; signal++)
                check(bad_count[period][signal] == 0,
                      $sformatf("target %0.2f, %s wrong in %0d clocks of period %0d, first at clock %0d",
                                goal, names[signal], bad_count[period][signal], period,
                                first_bad[period][signal]));

        check(ready_time - start_time > POWER_UP - 0.001 && ready_time - start_time < POWER_UP + 0.001,
              $sformatf("ready rose %0.1f ns after the sequencer started, not 18 us", ready_time - start_time));
        check(start_time - release_time > 2 * CLOCK_PERIOD && start_time - release_time < 3 * CLOCK_PERIOD,
              $sformatf("sequencer started %0.1f ns after release", start_time - release_time));

        // final code within half a step, or at the end of the range
        if (goal < 0.0)
            check(code === 6'd0, $sformatf("target %0.2f below range ended at code %0d", goal, code));
        else if (goal > 63.0)
            check(code === 6'd63, $sformatf("target %0.2f above range ended at code %0d", goal, code));
        else
            check(!$isunknown(code) && $itor(code) - goal <= 0.5 && goal - $itor(code) <= 0.5,
                  $sformatf("target %0.2f ended at code %0d", goal, code));
    endtask

    real targets[$] = '{0.05, 0.95, 5.05, 12.95, 20.05, 31.05, 31.95, 32.05, 32.95,
                        40.95, 47.05, 55.95, 62.05, 62.95, -4.0, 70.0};

    initial begin
        foreach (targets[index])
            run_search(targets[index]);

        // reset in the middle of a search and right at a decision, then a full search
        run_search(20.05, 4, 20);
        run_search(44.95);
        run_search(9.95, 7, 38);
        run_search(9.95);

        // reset in normal operation
        run_search(36.05, 10, 38);
        run_search(26.95);

        check(unknown_count == 0,
              $sformatf("outputs unknown %0d times after reset, first at %0.1f ns", unknown_count, first_unknown));
        check(off_edge_count == 0,
              $sformatf("outputs changed %0d times away from a clock edge or reset, first at %0.1f ns",
                        off_edge_count, first_off_edge));
        check(overlap_count == 0,
              $sformatf("trim high with rst or sel %0d times, first at %0.1f ns", overlap_count, first_overlap));

        $display("logic bench: %0d failed of %0d checks", failures, checks);
        if (failures > 0)
            $fatal(1);
        $finish;
    end

endmodule
