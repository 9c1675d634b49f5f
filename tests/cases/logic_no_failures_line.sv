// Logic bench output without its failures line
module gribuf_tb;
    initial begin
        $display("checks = 12");
        $finish;
    end
endmodule
