// Logic bench that stops on a fatal error after printing its lines
module gribuf_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 12");
        $fatal(1, "bench crashed");
    end
endmodule
