// The localparams of rtl/gribuf_ctrl.sv as they are, for tests/timing_test.sh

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
