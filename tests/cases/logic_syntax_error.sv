// Logic bench that does not compile
module gribuf_tb;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
