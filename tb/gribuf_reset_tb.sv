// Reset test: no output of gribuf_ctrl may be unknown once reset has taken effect

`timescale 1ns/1ps

module gribuf_reset_tb;

    localparam real CLOCK_PERIOD = 50.0;
    localparam real PIXEL        = 40 * CLOCK_PERIOD;
    localparam real START        = 3 * CLOCK_PERIOD;    // release to the sequencer's first clock, at most

    // Low by its declaration, so rst_n has no falling edge at time zero.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    wire        cmp;
    logic       rst, sel, rfsh, trim, cmp_clk, half, sample, ready;
    logic [5:0] code;
    real        drive = 0.0;
    real        out;

    gribuf_ctrl dut (.*);

    // the model's comparator, unknown until its first cmp_clk
    gribuf_model #(.STEP_NS(1.0)) model (.rst, .sel, .trim, .cmp_clk, .half, .code, .drive, .out, .cmp);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // unknown ports, in the order of names
    string      names[9] = '{"rst", "sel", "rfsh", "trim", "cmp_clk", "half", "sample", "ready", "code"};
    logic [8:0] unknown = '0;
    real        first_seen[9];
    bit         counting = 1'b0;

    task automatic look();
        logic [8:0] now;
        now = {$isunknown(rst), $isunknown(sel), $isunknown(rfsh), $isunknown(trim),
               $isunknown(cmp_clk), $isunknown(half), $isunknown(sample), $isunknown(ready),
               $isunknown(code)};
        for (int port = 0; port < 9; port++)
            if (now[8 - port] && !unknown[8 - port]) begin
                unknown[8 - port] = 1'b1;
                first_seen[port] = $realtime;
            end
    endtask

    // What counts as after reset. At time zero rst_n is already low and Icarus sees no edge on it,
    // so the flops take their reset at the first rising clock edge (the synchroniser's clocked branch
    // clears it, and reset_n falls from unknown), and we count from 1 ns after that edge. Each later
    // assertion takes effect in the time step of its falling edge, and counting simply goes on, so an
    // output must stay known from the first reset to the end of the run.
    always @(posedge clk or negedge clk)
        if (counting) begin
            #1;
            look();
        end

    always @(rst, sel, rfsh, trim, cmp_clk, half, sample, ready, code)
        if (counting) look();

    task automatic assert_reset(input real hold);
        rst_n = 1'b0;
        #1 look();
        #(hold) rst_n = 1'b1;
    endtask

    initial begin
        @(posedge clk);
        #1 counting = 1'b1;
        look();

        // release away from an edge
        @(negedge clk);
        #(4 * CLOCK_PERIOD + 12) rst_n = 1'b1;

        // in the middle of the fourth trim period
        #(START + 5 * PIXEL + 20 * CLOCK_PERIOD + 7);
        assert_reset(3 * CLOCK_PERIOD);

        // in the middle of the second pixel after ready
        #(START + 10 * PIXEL + 20 * CLOCK_PERIOD + 13);
        assert_reset(3 * CLOCK_PERIOD);

        // a whole power-up and a pixel after the last release
        #(START + 10 * PIXEL);

        for (int port = 0; port < 9; port++)
            if (unknown[8 - port])
                $display("%s unknown after reset, first at %0.1f ns", names[port], first_seen[port]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
