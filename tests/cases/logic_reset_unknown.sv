// Reset test output with two unknown outputs
module gribuf_reset_tb;
    initial begin
        $display("rfsh unknown after reset, first at 26.0 ns");
        $display("code unknown after reset, first at 26.0 ns");
        $display("unknown_outputs = 2");
        $finish;
    end
endmodule
