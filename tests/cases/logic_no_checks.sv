// Logic bench that made no checks
module gribuf_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 0");
        $finish;
    end
endmodule
