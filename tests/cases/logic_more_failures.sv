// Logic bench output with more failures than checks
module gribuf_tb;
    initial begin
        $display("failures = 13");
        $display("checks = 12");
        $finish;
    end
endmodule
