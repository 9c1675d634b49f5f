// Pixel sequencer and start-up offset trim of the gribuf output buffer.
// Every pixel is 40 clocks: reset at unity feedback, transfer, then a hold window for sampling.
// After reset is released we run two refresh periods, six trim periods that search the DAC code
// MSB first against the comparator, and one settling period, then raise ready for good.
// Every output is taken straight from a flop, so none of them can glitch.

// A whole-nanosecond precision lets the d_cosim shim absorb the small time steps that ngspice
// takes back after a rejected analog step, which it reports as errors at finer precision.
`timescale 1ns/1ns

module gribuf_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       rst,
    output logic       sel,
    output logic       rfsh,
    output logic       trim,
    output logic       cmp_clk,
    output logic       half,
    output logic       sample,
    output logic       ready,
    output logic [5:0] code
);

    // pixel phases
    localparam logic [5:0] LAST_PHASE  = 6'd39;
    localparam logic [5:0] RESET_END   = 6'd6;
    localparam logic [5:0] REFRESH     = 6'd5;
    localparam logic [5:0] TRIM_START  = 6'd8;
    localparam logic [5:0] SELECT_END  = 6'd36;
    localparam logic [5:0] COMPARE     = 6'd37;
    localparam logic [5:0] DECIDE      = 6'd38;
    localparam logic [5:0] HOLD_START  = 6'd37;

    // power-up periods
    localparam logic [3:0] FIRST_TRIM  = 4'd2;
    localparam logic [3:0] NORMAL      = 4'd9;

    localparam logic [5:0] MID_CODE    = 6'b100000;

    // reset synchroniser
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // phase and period counters
    logic       running;
    logic [5:0] phase, phase_next;
    logic [3:0] period, period_next;

    always_comb begin
        phase_next  = phase + 6'd1;
        period_next = period;
        if (!running) begin
            phase_next  = '0;
            period_next = '0;
        end else if (phase == LAST_PHASE) begin
            phase_next = '0;
            if (period != NORMAL)
                period_next = period + 4'd1;
        end
    end

    // trial bit of each trim period
    logic [5:0] trial;

    always_comb
        case (period_next)
            4'd2:    trial = 6'b100000;
            4'd3:    trial = 6'b010000;
            4'd4:    trial = 6'b001000;
            4'd5:    trial = 6'b000100;
            4'd6:    trial = 6'b000010;
            4'd7:    trial = 6'b000001;
            default: trial = 6'b000000;
        endcase

    // output decode for the coming clock
    logic       refreshing, searching;
    logic       rst_next, sel_next, rfsh_next, trim_next, cmp_clk_next;
    logic       half_next, sample_next, ready_next;
    logic [5:0] code_next;

    assign refreshing = period_next < FIRST_TRIM;
    assign searching  = |trial;

    always_comb begin
        rst_next     = phase_next <= RESET_END;
        rfsh_next    = phase_next == REFRESH;
        sel_next     = phase_next <= SELECT_END;
        trim_next    = 1'b0;
        cmp_clk_next = 1'b0;
        half_next    = 1'b0;
        sample_next  = 1'b0;
        ready_next   = period_next == NORMAL;
        code_next    = code;

        if (refreshing) begin
            rst_next  = 1'b1;
            rfsh_next = 1'b1;
            sel_next  = 1'b1;
        end else if (searching) begin
            // sel falls with rst, a clock before trim rises, so that S_sel never meets S_trim
            sel_next     = phase_next <= RESET_END;
            trim_next    = phase_next >= TRIM_START && phase_next <= SELECT_END;
            cmp_clk_next = phase_next == COMPARE;
            half_next    = 1'b1;
            if (phase_next == '0)
                code_next = code | trial;
            else if (phase_next == DECIDE && cmp)
                code_next = code & ~trial;
        end else begin
            sample_next = ready_next && phase_next >= HOLD_START;
        end
    end

    // state and output registers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            phase   <= '0;
            period  <= '0;
            rst     <= 1'b1;
            sel     <= 1'b1;
            rfsh    <= 1'b0;
            trim    <= 1'b0;
            cmp_clk <= 1'b0;
            half    <= 1'b0;
            sample  <= 1'b0;
            ready   <= 1'b0;
            code    <= MID_CODE;
        end else begin
            running <= 1'b1;
            phase   <= phase_next;
            period  <= period_next;
            rst     <= rst_next;
            sel     <= sel_next;
            rfsh    <= rfsh_next;
            trim    <= trim_next;
            cmp_clk <= cmp_clk_next;
            half    <= half_next;
            sample  <= sample_next;
            ready   <= ready_next;
            code    <= code_next;
        end

endmodule
