// Logic bench output with two failed checks
module gribuf_tb;
    initial begin
        $display("FAIL at 10.0 ns: sel wrong in 1 clocks of period 2, first at clock 7");
        $display("FAIL at 20.0 ns: goal 31.95 ended at code 31");
        $display("failures = 2");
        $display("checks = 12");
        $finish;
    end
endmodule
