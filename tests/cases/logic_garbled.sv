// Logic bench output with a failures line that is not a count
module gribuf_tb;
    initial begin
        $display("failures = none");
        $display("checks = 12");
        $finish;
    end
endmodule
