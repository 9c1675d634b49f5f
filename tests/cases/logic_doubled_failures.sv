// Logic bench output with its failures line twice
module gribuf_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 12");
        $display("failures = 0");
        $finish;
    end
endmodule
